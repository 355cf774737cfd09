* reference and nanoamp bias sources of the on-chip bias benches

* reference: nanopower source behind its filter
Vref vref_src 0 {vref}
Rref vref_src vref 10meg
Cref vref 0 10p

* nanoamp bias, sunk to VSS by the chip's bias generator: eight times the corner's picoamp bias,
* with the compliance of an NMOS output (half the current at 0.15 V, little below). Viref reads
* it. The 100 fF across it stands in each deck that has it (pa_startup.sp and pa_top_startup.sp
* run without).
.param iref = {8*ibias}
Viref iref iref_sink 0
Biref iref_sink 0 I = {iref}*0.5*(1 + tanh((V(iref_sink) - 0.15)/40m))
Riref iref_sink 0 1e12
