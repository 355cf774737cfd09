* Reveille-LDO supply steps across the input range, 10 us edges: 1.5 to 2.0 V and back at 100 nA,
* again at 1 mA, then a rising step at 1 mA with a release 100 us after it
.include ../cells/reveille_ldo.spice
.include sources.inc
.include lv_nodes.inc

* The run starts from the operating point at 1.5 V and 100 nA: start-up is judged by the startup
* and wake benches. 100 us of that point come before the first step, then steps at 0.1, 0.5, 1.3,
* 1.7 and 2.1 ms
Vsup vin 0 PWL(0 1.5 0.1m 1.5 0.11m 2.0 0.5m 2.0 0.51m 1.5 1.3m 1.5 1.31m 2.0 1.7m 2.0 1.71m 1.5
+ 2.1m 1.5 2.11m 2.0)
Cbias vin ibias 100f
Xdut vin vout vsense vref ibias 0 reveille_ldo
Rwire vout vsense 1
Cload vout 0 100p

* load: 100 nA, 1 mA from 0.9 ms, 100 nA again at 2.2 ms, 10 us edges, nothing near 0 V as logic
Vlevel level 0 PWL(0 100n 0.9m 100n 0.91m 1m 2.2m 1m 2.21m 100n)
Bload vout 0 I = V(level)*0.5*(1 + tanh((V(vout) - 0.15)/40m))

.control
set wr_singlescale
set wr_vecnames
* VOUT for the figures and NB, the bias bus, for the operating point and nb_dev_mv; the lv nodes
* come from lv_nodes.inc
save vout v(xdut.nb)
tran 50n 2.6m 0 1u
wrdata lv.txt all

* the operating point the run starts from, and how far VOUT and NB move from it in the 100 us before
* the first step (python3 -m reveille.post line fails the run if that point is not the settled one)
meas tran op_vout_v find v(vout) at=0
meas tran op_nb_v find v(xdut.nb) at=0
meas tran op_low min v(vout) from=0 to=0.1m
meas tran op_high max v(vout) from=0 to=0.1m
let op_settle_mv = 1e3*max(op_high - op_vout_v, op_vout_v - op_low)
print op_settle_mv
meas tran op_nb_low min v(xdut.nb) from=0 to=0.1m
meas tran op_nb_high max v(xdut.nb) from=0 to=0.1m
let op_nb_settle_mv = 1e3*max(op_nb_high - op_nb_v, op_nb_v - op_nb_low)
print op_nb_settle_mv

meas tran line_min_v min v(vout) from=0.1m to=2.6m
meas tran line_max_v max v(vout) from=0.1m to=2.6m

* deviation from the value just before each step, over the 300 us after it (100 us for the last,
* which the release ends)
meas tran before1 find v(vout) at=0.099m
meas tran low1 min v(vout) from=0.1m to=0.4m
meas tran high1 max v(vout) from=0.1m to=0.4m
meas tran before2 find v(vout) at=0.499m
meas tran low2 min v(vout) from=0.5m to=0.8m
meas tran high2 max v(vout) from=0.5m to=0.8m
meas tran before3 find v(vout) at=1.299m
meas tran low3 min v(vout) from=1.3m to=1.6m
meas tran high3 max v(vout) from=1.3m to=1.6m
meas tran before4 find v(vout) at=1.699m
meas tran low4 min v(vout) from=1.7m to=2.0m
meas tran high4 max v(vout) from=1.7m to=2.0m
meas tran before5 find v(vout) at=2.099m
meas tran low5 min v(vout) from=2.1m to=2.2m
meas tran high5 max v(vout) from=2.1m to=2.2m
let dev1 = max(high1 - before1, before1 - low1)
let dev2 = max(high2 - before2, before2 - low2)
let dev3 = max(high3 - before3, before3 - low3)
let dev4 = max(high4 - before4, before4 - low4)
let dev5 = max(high5 - before5, before5 - low5)
let line_dev_mv = 1e3*max(max(max(dev1, dev2), max(dev3, dev4)), dev5)
print line_dev_mv

* NB, the bias bus, 20 us after the start of each 10 us supply edge against its value just before
* that edge; nb_dev_mv is the largest change over the five edges
meas tran nb_before1 find v(xdut.nb) at=0.099m
meas tran nb_after1 find v(xdut.nb) at=0.12m
meas tran nb_before2 find v(xdut.nb) at=0.499m
meas tran nb_after2 find v(xdut.nb) at=0.52m
meas tran nb_before3 find v(xdut.nb) at=1.299m
meas tran nb_after3 find v(xdut.nb) at=1.32m
meas tran nb_before4 find v(xdut.nb) at=1.699m
meas tran nb_after4 find v(xdut.nb) at=1.72m
meas tran nb_before5 find v(xdut.nb) at=2.099m
meas tran nb_after5 find v(xdut.nb) at=2.12m
let nb_dev1 = abs(nb_after1 - nb_before1)
let nb_dev2 = abs(nb_after2 - nb_before2)
let nb_dev3 = abs(nb_after3 - nb_before3)
let nb_dev4 = abs(nb_after4 - nb_before4)
let nb_dev5 = abs(nb_after5 - nb_before5)
let nb_dev_mv = 1e3*max(max(max(nb_dev1, nb_dev2), max(nb_dev3, nb_dev4)), nb_dev5)
print nb_dev_mv
.endc
