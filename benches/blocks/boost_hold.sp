pg_boost start-up hold: supply ramp with the bias late, then the bias up

.include ../../cells/pass_stage.spice
.include ../../cells/pg_boost.spice

* supply ramps from 0 V in 100 us
Vin VIN 0 PWL(0 0 100u {vdd})

* bias: nothing until 300 us, then {ibias} into the unit diode
Ibias VIN NB PWL(0 0 300u 0 301u {ibias})
XMnb NB NB 0 0 sg13_hv_nmos w=1u l=4u

* pass stage, booster and domain
Xpass VIN VOUT PG pass_stage
Vbpg PGB PG 0
Xboost VIN 0 VSENSE VOUT PGB NB pg_boost
Rsense VOUT VSENSE 1
Cload VOUT 0 100p
* resistive load, so VOUT stays at 0 V while the pass is held off
Rload VOUT 0 12Meg

* slow error amplifier stand-in, pulling PG down while VOUT is low; it needs VIN above 1 V
Bea 0 PG I = 1n*tanh((0.75*V(VSENSE) - {vref})/0.07)*0.5*(1 + tanh((V(VIN) - 1.0)/0.05))

.options method=gear reltol=1e-4
.save v(VIN) v(PG) v(VOUT) v(NB) v(xboost.h) v(xboost.nbb) i(Vbpg) @n.xboost.xmh.nsg13_hv_pmos[ids]

.control
tran 0.5u 3m
let gap = v(VIN) - v(PG)
meas tran hold_gap_v max gap from=70u to=300u
meas tran vout_held_v max v(VOUT) from=0 to=300u
let hgate = v(VIN) - v(xboost.h)
meas tran t_release when hgate=0.1 fall=1 from=300u
meas tran hold_vsg_v avg hgate from=2.8m to=3m
meas tran ipg_end avg i(Vbpg) from=2.8m to=3m
meas tran ihold avg @n.xboost.xmh.nsg13_hv_pmos[ids] from=2.8m to=3m
let release_us = 1e6*(t_release - 300u)
let hold_vsg_mv = 1000*hold_vsg_v
let ipg_end_pa = 1e12*ipg_end
let ihold_pa = 1e12*ihold
print hold_gap_v vout_held_v release_us hold_vsg_mv ipg_end_pa ihold_pa
.endc
.end
