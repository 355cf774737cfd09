* model block run: divider ratio and amplifier offset over mismatch samples, one instance each

Vdd vin 0 {vdd}
Vtop top 0 1.2

* NB from one bias unit
Ibias vin nb {ibias}
XMnb nb nb 0 0 sg13_hv_nmos w=1u l=4u

* INN at the reference, INP ramped after 10 ms, in which the tails come up at slow_cold; every
* OUT held 0.4 V below VIN
Vinn inn 0 {vref}
Vinp inp_base 0 {vref}
Vdelta inp inp_base dc 0 pwl(0 -0.06 10m -0.06 70m 0.06)
Vpg vin pgn 0.4

* sample
Xdivider_K top fb_K 0 fb_divider
Iin_K vin iin_K 0.5n
Xmirror_K vin 0 iin_K nb tail_K vcp_K tail_mirror
Xamp_K vin 0 inp inn tail_K vcp_K out_K error_amp
Vmeas_K out_K pgn 0
* end sample

* abstol 10 fA: the offsets are read where each output current crosses zero on a slope of about
* 25 nA/V, so 10 fA is 0.4 uV; a tt run of this deck at 10 fA against 0.1 fA moved no offset of
* the 30 by more than 0.05 uV.
.options abstol=1e-14 gmin=1e-15

.control
set wr_singlescale
set wr_vecnames
* two points, the first at 1.2 V
dc Vtop 1.2 1.201 0.001
wrdata model_mismatch_divider.txt SAVE_DIVIDER
tran 100u 70m 10m 100u
let dv = v(inp) - v(inn)
wrdata model_mismatch_amplifier.txt dv SAVE_AMPLIFIER
.endc
.end
