* Reveille-LDO without pg_boost: start-up and the wake cycle of benches/wake.sp, the meter alone boosting the tail
.include ../../cells/ssf_meter.spice
.include ../../cells/tail_mirror.spice
.include ../../cells/error_amp.spice
.include ../../cells/pass_stage.spice
.include ../../cells/fb_divider.spice
.include ../sources.inc

* the regulator's wiring with Xboost left out
.subckt reveille_meter VIN VOUT VSENSE VREF IBIAS VSS
Xmeter VIN VSS FB VREF IBIAS IABS NB ssf_meter
Xmirror VIN VSS IABS NB TAIL VCP tail_mirror
Xamp VIN VSS FB VREF TAIL VCP PG error_amp
Xpass VIN VOUT PG pass_stage
Xdivider VSENSE FB VSS fb_divider
.ends reveille_meter

* as benches/wake.sp
Vsup vin 0 dc {vdd}
Cbias vin ibias 100f
Xdut vin vout vsense vref ibias 0 reveille_meter
Rwire vout vsense 1
Cload vout 0 100p

Vstep step 0 dc 0 PWL(0 0 2.5m 0 2.51m 1 3.0m 1 3.01m 0)
Bload vout 0 I = (100n + 999.9u*V(step))*0.5*(1 + tanh((V(vout) - 0.15)/40m))

.control
set wr_singlescale
set wr_vecnames

save vout vin step

dc Vstep 0 1 10m
let wake_vref_light = vout[0]
let wake_vref_heavy = vout[100]
print wake_vref_light wake_vref_heavy

let vdd_v = vin[0]
alter @vsup[pwl] = [ 0 0 100u $&vdd_v ]
tran 50n 3.6m 0 1u
let iload = 100n + 999.9u*v(step)
wrdata wake.txt vout iload vin
.endc
