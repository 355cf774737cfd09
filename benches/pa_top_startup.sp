* Reveille-LDO with the on-chip bias: start-up with a bare nanoamp source (no capacitance across
* it), from a 100 us supply ramp and from a supply that steps on in 1 us
.include ../cells/reveille_ldo_pa.spice
.include pa_sources.inc

* dc only for the operating point, ramped before the transient (as in startup.sp)
Vsup vin 0 dc {vdd}
Xdut vin vout vsense vref iref 0 reveille_ldo_pa
Rwire vout vsense 1
Cload vout 0 100p
Bload vout 0 I = 100n*0.5*(1 + tanh((V(vout) - 0.15)/40m))
.nodeset v(vout)=1.2 v(vsense)=1.2 v(xdut.xregulator.fb)=0.9

.control
set wr_singlescale
set wr_vecnames
save vout vin
op
let startup_vref = v(vout)
print startup_vref
let vdd_v = v(vin)
set supply = $&vdd_v

* The fallback of the operating point at VIN = 0 in 10 us steps; benches/startup.sp says why.
* Sparse 1.3 for the operating point at VIN = 0; benches/startup.sp says why.
option sparse
optran 1 1 1 10u 20m 0
alter @vsup[pwl] = [ 0 0 100u $supply ]
tran 50n 3m 0 2u
wrdata startup.txt vout vin

alter @vsup[pwl] = [ 0 0 1u $supply ]
tran 50n 3m 0 2u
wrdata instant.txt vout vin
.endc
