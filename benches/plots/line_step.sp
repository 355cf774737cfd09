* Reveille-LDO supply steps of benches/line.sp, here after a start-up from 0 V (the sign-off bench
* starts from its operating point): 1.5 to 2.0 V and back with 10 us edges, at 100 nA and 1 mA, then a
* rising step at 1 mA with a release 100 us after it
.include ../../cells/reveille_ldo.spice
.include ../sources.inc

Vsup vin 0 PWL(0 0 100u 1.5 2.0m 1.5 2.01m 2.0 2.4m 2.0 2.41m 1.5 3.2m 1.5 3.21m 2.0 3.6m 2.0 3.61m 1.5
+ 4.0m 1.5 4.01m 2.0)
Cbias vin ibias 100f
Xdut vin vout vsense vref ibias 0 reveille_ldo
Rwire vout vsense 1
Cload vout 0 100p

Vlevel level 0 PWL(0 100n 2.8m 100n 2.81m 1m 4.1m 1m 4.11m 100n)
Bload vout 0 I = V(level)*0.5*(1 + tanh((V(vout) - 0.15)/40m))

.control
set wr_singlescale
set wr_vecnames
save vout vin level
tran 50n 4.5m 0 1u
let iload = v(level)
wrdata line.txt vout vin iload
meas tran line_min_v min v(vout) from=2m to=4.5m
meas tran line_max_v max v(vout) from=2m to=4.5m
.endc
