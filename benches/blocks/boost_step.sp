pg_boost slew booster on the pass stage: load step, release and wake-up again

.include ../../cells/pass_stage.spice
.include ../../cells/pg_boost.spice

* supply and bias
Vin VIN 0 {vdd}
Ibias VIN NB {ibias}
XMnb NB NB 0 0 sg13_hv_nmos w=1u l=4u

* pass stage, booster and domain
Xpass VIN VOUT PG pass_stage
Vbvin VIN VINB 0
Vbpg PGB PG 0
Xboost VINB 0 VSENSE VOUT PGB NB pg_boost
Rsense VOUT VSENSE 1
Cload VOUT 0 100p

* slow error amplifier stand-in, saturating at 1 nA
Bea 0 PG I = 1n*tanh((0.75*V(VSENSE) - {vref})/0.07)

* load: step at 2 ms, release 1 ms later, wake-up again 20, 100 and 500 us after each release;
* the last 100 nA plateau runs 1.8 ms for the second ripple window
Iload VOUT 0 PWL(0 100n 2.000m 100n 2.010m 1m 3.000m 1m 3.010m 100n
+ 3.030m 100n 3.040m 1m 4.040m 1m 4.050m 100n
+ 4.150m 100n 4.160m 1m 5.160m 1m 5.170m 100n
+ 5.670m 100n 5.680m 1m 6.680m 1m 6.690m 100n)

.options method=gear reltol=1e-4
* PG is held only by the 1 nA stand-in, so guide the operating point
.nodeset v(PG)={vdd-0.35} v(VOUT)=1.2 v(VSENSE)=1.2
.save v(VOUT) v(PG) v(VIN) i(Vbvin) i(Vbpg)

.control
tran 0.5u 8.5m
meas tran step_min_v min v(VOUT) from=2.0m to=3.0m
meas tran rel1 max v(VOUT) from=3.0m to=3.03m
meas tran rel2 max v(VOUT) from=4.04m to=4.15m
meas tran rel3 max v(VOUT) from=5.16m to=5.67m
meas tran rel4 max v(VOUT) from=6.68m to=8.5m
meas tran overshoot_max_v max v(VOUT) from=2.0m to=8.5m
meas tran rw20 min v(VOUT) from=3.03m to=4.04m
meas tran rw100 min v(VOUT) from=4.15m to=5.16m
meas tran rw500 min v(VOUT) from=5.67m to=6.68m
meas tran settle_hi max v(VOUT) from=1.8m to=2.0m
meas tran settle_lo min v(VOUT) from=1.8m to=2.0m
meas tran end_hi max v(VOUT) from=8.3m to=8.5m
meas tran end_lo min v(VOUT) from=8.3m to=8.5m
meas tran ivin avg i(Vbvin) from=1.8m to=2.0m
meas tran ipg avg i(Vbpg) from=1.8m to=2.0m
let iboost_na = 1e9*ivin
let ipg_pa = 1e12*ipg
print step_min_v
echo "release_max_v = $&rel1"
echo "release_max_v = $&rel2"
echo "release_max_v = $&rel3"
echo "release_max_v = $&rel4"
print overshoot_max_v
echo "rewake_min_v = $&rw20"
echo "rewake_min_v = $&rw100"
echo "rewake_min_v = $&rw500"
let ripple_mv = 1000*(settle_hi - settle_lo)
print ripple_mv
let ripple_mv = 1000*(end_hi - end_lo)
print ripple_mv
print iboost_na ipg_pa
.endc
.end
