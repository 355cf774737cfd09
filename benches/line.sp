* Reveille-LDO supply steps across the input range, 10 us edges: 1.5 to 2.0 V and back at 100 nA,
* again at 1 mA, then a rising step at 1 mA with a release 100 us after it
.include ../cells/reveille_ldo.spice
.include sources.inc
.include lv_nodes.inc

* 1.5 V from the end of the ramp; steps at 2.0, 2.4, 3.2, 3.6 and 4.0 ms
Vsup vin 0 PWL(0 0 100u 1.5 2.0m 1.5 2.01m 2.0 2.4m 2.0 2.41m 1.5 3.2m 1.5 3.21m 2.0 3.6m 2.0 3.61m 1.5
+ 4.0m 1.5 4.01m 2.0)
Cbias vin ibias 100f
Xdut vin vout vsense vref ibias 0 reveille_ldo
Rwire vout vsense 1
Cload vout 0 100p

* load: 100 nA, 1 mA from 2.8 ms, 100 nA again at 4.1 ms, 10 us edges, nothing near 0 V as logic
Vlevel level 0 PWL(0 100n 2.8m 100n 2.81m 1m 4.1m 1m 4.11m 100n)
Bload vout 0 I = V(level)*0.5*(1 + tanh((V(vout) - 0.15)/40m))

.control
set wr_singlescale
set wr_vecnames
save vout vin level
tran 50n 4.5m 0 1u
wrdata lv.txt all
meas tran line_min_v min v(vout) from=2m to=4.5m
meas tran line_max_v max v(vout) from=2m to=4.5m

* deviation from the value just before each step, over the 300 us after it (100 us for the last,
* which the release ends)
meas tran before1 find v(vout) at=1.999m
meas tran low1 min v(vout) from=2m to=2.3m
meas tran high1 max v(vout) from=2m to=2.3m
meas tran before2 find v(vout) at=2.399m
meas tran low2 min v(vout) from=2.4m to=2.7m
meas tran high2 max v(vout) from=2.4m to=2.7m
meas tran before3 find v(vout) at=3.199m
meas tran low3 min v(vout) from=3.2m to=3.5m
meas tran high3 max v(vout) from=3.2m to=3.5m
meas tran before4 find v(vout) at=3.599m
meas tran low4 min v(vout) from=3.6m to=3.9m
meas tran high4 max v(vout) from=3.6m to=3.9m
meas tran before5 find v(vout) at=3.999m
meas tran low5 min v(vout) from=4.0m to=4.1m
meas tran high5 max v(vout) from=4.0m to=4.1m
let dev1 = max(high1 - before1, before1 - low1)
let dev2 = max(high2 - before2, before2 - low2)
let dev3 = max(high3 - before3, before3 - low3)
let dev4 = max(high4 - before4, before4 - low4)
let dev5 = max(high5 - before5, before5 - low5)
let line_dev_mv = 1e3*max(max(max(dev1, dev2), max(dev3, dev4)), dev5)
print line_dev_mv
.endc
