* Reveille-LDO quiescent current at 100 nA load
.include ../cells/reveille_ldo.spice
.include sources.inc

* dc only for the operating point, ramped before the transient (as in wake.sp)
Vsup vin 0 dc {vdd}
Cbias vin ibias 100f
Xdut vin vout vsense vref ibias 0 reveille_ldo
Rwire vout vsense 1
Cload vout 0 100p
* load with the compliance of logic: it draws nothing at 0 V
Bload vout 0 I = 100n*0.5*(1 + tanh((V(vout) - 0.15)/40m))

.control
set wr_singlescale
set wr_vecnames

* the settled output that the idle current must be read at
op
let iq_vout_op = v(vout)
print iq_vout_op

let vdd_v = v(vin)
alter @vsup[pwl] = [ 0 0 100u $&vdd_v ]
save vin vout i(Vsup)
tran 1u 6m 0 5u
let isup = -i(Vsup)
let iload = 100n*0.5*(1 + tanh((v(vout) - 0.15)/40m))
wrdata iq.txt vout isup iload
.endc
