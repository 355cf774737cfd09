* Reveille-LDO burst of short wakes: eight 1 mA pulses, 30 us long with 10 us edges, 40 us apart
.include ../cells/reveille_ldo.spice
.include sources.inc

Vsup vin 0 dc {vdd} PWL(0 0 100u {vdd})
Cbias vin ibias 100f
Xdut vin vout vsense vref ibias 0 reveille_ldo
Rwire vout vsense 1
Cload vout 0 100p

* pulses start every 80 us from 2.0 ms: 10 us up, 20 us at 1 mA, 10 us down, 40 us at 100 nA
Vstep step 0 PULSE(0 1 2.0m 10u 10u 20u 80u 8)
Bload vout 0 I = (100n + 999.9u*V(step))*0.5*(1 + tanh((V(vout) - 0.15)/40m))

.control
save vout step
tran 50n 3.0m 0 1u
meas tran burst_min_v min v(vout) from=2.0m to=3.0m
meas tran burst_max_v max v(vout) from=2.0m to=3.0m
meas tran before find v(vout) at=1.999m
meas tran after find v(vout) at=3.0m
* back within 2 % 340 us after the last pulse
let burst_recover_pct = 100*abs(after/before - 1)
print burst_recover_pct
.endc
