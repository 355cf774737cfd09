* Reveille-LDO wake-up soon after a release: 1 mA steps 20 us, 100 us and 500 us after the load fell
.include ../cells/reveille_ldo.spice
.include sources.inc

* The run starts from the operating point at the corner's supply and 100 nA: start-up is judged by
* the startup and wake benches
Vsup vin 0 {vdd}
Cbias vin ibias 100f
Xdut vin vout vsense vref ibias 0 reveille_ldo
Rwire vout vsense 1
Cload vout 0 100p

* load: 100 nA plus steps of 999.9 uA with 10 us edges, drawing nothing near 0 V as logic does;
* the first wake at 0.1 ms, after 100 us of the operating point, and its release at 0.6 ms
Vstep step 0 PWL(0 0 0.1m 0 0.11m 1 0.6m 1 0.61m 0 0.62m 0 0.63m 1 1.1m 1 1.11m 0 1.21m 0 1.22m 1
+ 1.7m 1 1.71m 0 2.21m 0 2.22m 1)
Bload vout 0 I = (100n + 999.9u*V(step))*0.5*(1 + tanh((V(vout) - 0.15)/40m))

.control
* VOUT for the figures and NB for the operating point
save vout v(xdut.nb)
tran 50n 2.4m 0 1u

* the operating point the run starts from, and how far VOUT and NB move from it in the 100 us before
* the first wake (python3 -m reveille.post rewake fails the run if that point is not the settled one)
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

meas tran rewake_min_v min v(vout) from=0.62m to=1.1m
meas tran rewake_min_v min v(vout) from=1.21m to=1.7m
meas tran rewake_min_v min v(vout) from=2.21m to=2.4m
meas tran release_max_v max v(vout) from=0.6m to=2.21m
.endc
