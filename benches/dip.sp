* Reveille-LDO supply dips inside the input range: 2.0 V to 1.5 V and back, 5 us edges, 50 us low,
* at 100 nA, 100 uA and 1 mA
.include ../cells/reveille_ldo.spice
.include sources.inc
.include lv_nodes.inc

* The run starts from the operating point at 2.0 V and 100 nA: start-up is judged by the startup and
* wake benches. 100 us of that point come before the first dip, then dips at 0.1, 1.1 and 2.1 ms
Vsup vin 0 PWL(0 2.0 0.1m 2.0 0.105m 1.5 0.155m 1.5 0.16m 2.0
+ 1.1m 2.0 1.105m 1.5 1.155m 1.5 1.16m 2.0 2.1m 2.0 2.105m 1.5 2.155m 1.5 2.16m 2.0)
Cbias vin ibias 100f
Xdut vin vout vsense vref ibias 0 reveille_ldo
Rwire vout vsense 1
Cload vout 0 100p

* load: 100 nA, 100 uA from 0.8 ms, 1 mA from 1.8 ms, 10 us edges, nothing near 0 V as logic
Vlevel level 0 PWL(0 100n 0.8m 100n 0.81m 100u 1.8m 100u 1.81m 1m)
Bload vout 0 I = V(level)*0.5*(1 + tanh((V(vout) - 0.15)/40m))

.control
set wr_singlescale
set wr_vecnames
* VOUT for the figures and NB for the operating point; the lv nodes come from lv_nodes.inc
save vout v(xdut.nb)
tran 50n 2.6m 0 1u
wrdata lv.txt all

* the operating point the run starts from, and how far VOUT and NB move from it in the 100 us before
* the first dip (python3 -m reveille.post dip fails the run if that point is not the settled one)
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

meas tran before1 find v(vout) at=0.099m
meas tran before2 find v(vout) at=1.099m
meas tran before3 find v(vout) at=2.099m
meas tran after1 find v(vout) at=0.46m
meas tran after2 find v(vout) at=1.46m
meas tran after3 find v(vout) at=2.46m
meas tran dip_min_v min v(vout) from=0.1m to=2.6m
meas tran dip_max_v max v(vout) from=0.1m to=2.6m
let recover1 = abs(after1/before1 - 1)
let recover2 = abs(after2/before2 - 1)
let recover3 = abs(after3/before3 - 1)
let dip_recover_pct = 100*max(max(recover1, recover2), recover3)
print dip_recover_pct
.endc
