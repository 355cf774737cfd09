* Reveille-LDO with the on-chip bias: quiescent current at 100 nA load
* IREF is sunk to VSS and flows from VIN through the divider's input diode, so I(VIN) holds it.
.include ../cells/reveille_ldo_pa.spice
.include pa_sources.inc

* dc only for the operating point, ramped before the transient (as in iq.sp)
Vsup vin 0 dc {vdd}
Ciref iref_sink 0 100f
Xdut vin vout vsense vref iref 0 reveille_ldo_pa
Rwire vout vsense 1
Cload vout 0 100p
Bload vout 0 I = 100n*0.5*(1 + tanh((V(vout) - 0.15)/40m))
.nodeset v(vout)=1.2 v(vsense)=1.2 v(xdut.xregulator.fb)=0.9

.control
set wr_singlescale
set wr_vecnames

op
let iq_vout_op = v(vout)
print iq_vout_op
let iref_na = 1e9*i(Viref)
let ibias_pin_v = v(xdut.ibias)
print iref_na ibias_pin_v

let vdd_v = v(vin)
alter @vsup[pwl] = [ 0 0 100u $&vdd_v ]
save vin vout i(Vsup)
tran 1u 6m 0 5u
let isup = -i(Vsup)
let iload = 100n*0.5*(1 + tanh((v(vout) - 0.15)/40m))
wrdata iq.txt vout isup iload
.endc
