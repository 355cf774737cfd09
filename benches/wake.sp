* Reveille-LDO start-up and one wake cycle: 100 nA, 1 mA from 2.5 ms, 100 nA from 3.0 ms
.include ../cells/reveille_ldo.spice
.include sources.inc
.include lv_nodes.inc

* dc only while the operating points are found: a failed one falls back to a transient from the
* source's value at t = 0, which a ramp would set to 0 V; the ramp is put in before the transient
Vsup vin 0 dc {vdd}
Cbias vin ibias 100f
Xdut vin vout vsense vref ibias 0 reveille_ldo
Rwire vout vsense 1
Cload vout 0 100p

* load: 100 nA plus a step of 999.9 uA with 10 us edges, drawing nothing at 0 V as logic does
Vstep step 0 dc 0 PWL(0 0 2.5m 0 2.51m 1 3.0m 1 3.01m 0)
Bload vout 0 I = (100n + 999.9u*V(step))*0.5*(1 + tanh((V(vout) - 0.15)/40m))

.control
set wr_singlescale
set wr_vecnames

save vout vin step

* 2 % references: operating points at both loads, the heavy one by continuation from the light
dc Vstep 0 1 10m
let wake_vref_light = vout[0]
let wake_vref_heavy = vout[100]
print wake_vref_light wake_vref_heavy

let vdd_v = vin[0]
* The fallback of the operating point at VIN = 0 in 10 us steps; benches/startup.sp says why.
* Sparse 1.3 for the operating point at VIN = 0; benches/startup.sp says why.
option sparse
optran 1 1 1 10u 20m 0
alter @vsup[pwl] = [ 0 0 100u $&vdd_v ]
tran 50n 3.6m 0 1u
let iload = 100n + 999.9u*v(step)
wrdata wake.txt vout iload vin
wrdata lv.txt all
.endc
