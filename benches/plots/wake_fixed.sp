* Reveille-LDO with a constant tail and without pg_boost: start-up and the wake cycle of benches/wake.sp
.include ../../cells/ssf_meter.spice
.include ../../cells/tail_mirror.spice
.include ../../cells/error_amp.spice
.include ../../cells/pass_stage.spice
.include ../../cells/pg_boost.spice
.include ../../cells/fb_divider.spice
.include ../sources.inc

* constant bias: the meter only sets NB, and its output is sunk to VSS
.subckt reveille_fixed VIN VOUT VSENSE VREF IBIAS IFIX VSS
Xmeter VIN VSS FB VREF IBIAS VSS NB ssf_meter
Xmirror VIN VSS IFIX NB TAIL VCP tail_mirror
Xamp VIN VSS FB VREF TAIL VCP PG error_amp
Xpass VIN VOUT PG pass_stage
Xdivider VSENSE FB VSS fb_divider
.ends reveille_fixed

* the whole regulator, with the meter's output brought out through an ammeter
.subckt reveille_probed VIN VOUT VSENSE VREF IBIAS IOUT IIN VSS
Xmeter VIN VSS FB VREF IBIAS IOUT NB ssf_meter
Xmirror VIN VSS IIN NB TAIL VCP tail_mirror
Xamp VIN VSS FB VREF TAIL VCP PG error_amp
Xpass VIN VOUT PG pass_stage
Xboost VIN VSS VSENSE VOUT PG NB pg_boost
Xdivider VSENSE FB VSS fb_divider
.ends reveille_probed

* whole regulator at 100 nA on sources of its own, for the balance current
Vsup_ref vin_ref 0 {vdd}
Vref_ref vref_ref_src 0 {vref}
Rref_ref vref_ref_src vref_ref 10meg
Cref_ref vref_ref 0 10p
Bbias_ref vin_ref ibias_ref I = {ibias}*0.5*(1 + tanh((V(vin_ref) - V(ibias_ref) - 0.15)/40m))
Rbias_ref vin_ref ibias_ref 1e12
Cbias_ref vin_ref ibias_ref 100f
Xref vin_ref vout_ref vsense_ref vref_ref ibias_ref iout_ref iin_ref 0 reveille_probed
Vbalance iout_ref iin_ref 0
Rwire_ref vout_ref vsense_ref 1
Cload_ref vout_ref 0 100p
Bload_ref vout_ref 0 I = 100n*0.5*(1 + tanh((V(vout_ref) - 0.15)/40m))
.nodeset v(vout_ref)=1.2 v(vsense_ref)=1.2 v(xref.fb)=0.9

* as benches/wake.sp
Vsup vin 0 dc {vdd}
Cbias vin ibias 100f
Xdut vin vout vsense vref ibias ifix 0 reveille_fixed
Rwire vout vsense 1
Cload vout 0 100p

* fixed current into the tail mirror, set to the whole regulator's meter output at 100 nA
* (nA = V(setting)), with the compliance and impedance of the bias source
Vsetting setting 0 dc 0.5
Bfix vin ifix I = 1n*V(setting)*0.5*(1 + tanh((V(vin) - V(ifix) - 0.15)/40m))
Rfix vin ifix 1e12
Cfix vin ifix 100f

Vstep step 0 dc 0 PWL(0 0 2.5m 0 2.51m 1 3.0m 1 3.01m 0)
Bload vout 0 I = (100n + 999.9u*V(step))*0.5*(1 + tanh((V(vout) - 0.15)/40m))

.control
set wr_singlescale
set wr_vecnames

save vout vin step vout_ref i(Vbalance)

* balance current of the whole regulator, then the fixed source set to it
op
let balance_na = i(Vbalance)*1e9
let vout_ref_v = v(vout_ref)
print balance_na vout_ref_v
alter Vsetting dc = balance_na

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
