* Reveille-LDO supply dips inside the input range: 2.0 V to 1.5 V and back, 5 us edges, 50 us low,
* at 100 nA, 100 uA and 1 mA
.include ../cells/reveille_ldo.spice
.include sources.inc
.include lv_nodes.inc

* dips at 2.0, 3.0 and 4.0 ms; 2.0 V from the end of the ramp
Vsup vin 0 PWL(0 0 100u 2.0 2.0m 2.0 2.005m 1.5 2.055m 1.5 2.06m 2.0
+ 3.0m 2.0 3.005m 1.5 3.055m 1.5 3.06m 2.0 4.0m 2.0 4.005m 1.5 4.055m 1.5 4.06m 2.0)
Cbias vin ibias 100f
Xdut vin vout vsense vref ibias 0 reveille_ldo
Rwire vout vsense 1
Cload vout 0 100p

* load: 100 nA, 100 uA from 2.7 ms, 1 mA from 3.7 ms, 10 us edges, nothing near 0 V as logic
Vlevel level 0 PWL(0 100n 2.7m 100n 2.71m 100u 3.7m 100u 3.71m 1m)
Bload vout 0 I = V(level)*0.5*(1 + tanh((V(vout) - 0.15)/40m))

.control
set wr_singlescale
set wr_vecnames
save vout vin level
tran 50n 4.5m 0 1u
wrdata lv.txt all
meas tran before1 find v(vout) at=1.999m
meas tran before2 find v(vout) at=2.999m
meas tran before3 find v(vout) at=3.999m
meas tran after1 find v(vout) at=2.36m
meas tran after2 find v(vout) at=3.36m
meas tran after3 find v(vout) at=4.36m
meas tran dip_min_v min v(vout) from=2m to=4.5m
meas tran dip_max_v max v(vout) from=2m to=4.5m
let recover1 = abs(after1/before1 - 1)
let recover2 = abs(after2/before2 - 1)
let recover3 = abs(after3/before3 - 1)
let dip_recover_pct = 100*max(max(recover1, recover2), recover3)
print dip_recover_pct
.endc
