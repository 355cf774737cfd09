* Reveille-LDO burst of short wakes: eight 1 mA pulses, 30 us long with 10 us edges, 40 us apart
.include ../cells/reveille_ldo.spice
.include sources.inc

* The run starts from the operating point at the corner's supply and 100 nA: start-up is judged by
* the startup and wake benches
Vsup vin 0 {vdd}
Cbias vin ibias 100f
Xdut vin vout vsense vref ibias 0 reveille_ldo
Rwire vout vsense 1
Cload vout 0 100p

* pulses start every 80 us from 0.1 ms, after 100 us of the operating point: 10 us up, 20 us at
* 1 mA, 10 us down, 40 us at 100 nA
Vstep step 0 PULSE(0 1 0.1m 10u 10u 20u 80u 8)
Bload vout 0 I = (100n + 999.9u*V(step))*0.5*(1 + tanh((V(vout) - 0.15)/40m))

.control
* VOUT for the figures and NB for the operating point
save vout v(xdut.nb)
tran 50n 1.1m 0 1u

* the operating point the run starts from, and how far VOUT and NB move from it in the 100 us before
* the first pulse (python3 -m reveille.post burst fails the run if that point is not the settled one)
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

meas tran burst_min_v min v(vout) from=0.1m to=1.1m
meas tran burst_max_v max v(vout) from=0.1m to=1.1m
meas tran before find v(vout) at=0.099m
meas tran after find v(vout) at=1.1m
* back within 2 % 340 us after the last pulse
let burst_recover_pct = 100*abs(after/before - 1)
print burst_recover_pct
.endc
