* Reveille-LDO start-up with a bare picoamp bias source (no capacitance across it)
.include ../cells/reveille_ldo.spice
.include sources.inc

* dc only for the operating point, ramped before the transient (as in wake.sp)
Vsup vin 0 dc {vdd}
Xdut vin vout vsense vref ibias 0 reveille_ldo
Rwire vout vsense 1
Cload vout 0 100p
Bload vout 0 I = 100n*0.5*(1 + tanh((V(vout) - 0.15)/40m))

.control
set wr_singlescale
set wr_vecnames
op
let startup_vref = v(vout)
print startup_vref
let vdd_v = v(vin)
alter @vsup[pwl] = [ 0 0 100u $&vdd_v ]
save vout vin
tran 50n 3m 0 2u
wrdata startup.txt vout vin
.endc
