* Reveille-LDO with the on-chip bias: the supply steps of line.sp, 100 fF across the nanoamp source
.include ../cells/reveille_ldo_pa.spice
.include pa_sources.inc

* 1.5 V from the end of the ramp; steps at 2.0, 2.4, 3.2, 3.6 and 4.0 ms
Vsup vin 0 PWL(0 0 100u 1.5 2.0m 1.5 2.01m 2.0 2.4m 2.0 2.41m 1.5 3.2m 1.5 3.21m 2.0 3.6m 2.0 3.61m 1.5
+ 4.0m 1.5 4.01m 2.0)
Ciref iref_sink 0 100f
Xdut vin vout vsense vref iref 0 reveille_ldo_pa
Rwire vout vsense 1
Cload vout 0 100p
.nodeset v(vout)=1.2 v(vsense)=1.2 v(xdut.xregulator.fb)=0.9

* load: 100 nA, 1 mA from 2.8 ms, 100 nA again at 4.1 ms, 10 us edges, nothing near 0 V as logic
Vlevel level 0 PWL(0 100n 2.8m 100n 2.81m 1m 4.1m 1m 4.11m 100n)
Bload vout 0 I = V(level)*0.5*(1 + tanh((V(vout) - 0.15)/40m))

.control
save vout vin level
tran 50n 4.5m 0 1u
meas tran line_min_v min v(vout) from=2m to=4.5m
meas tran line_max_v max v(vout) from=2m to=4.5m
.endc
