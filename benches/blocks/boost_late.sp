pg_boost after a slow or fast start-up: 1 mA step at 2.5 ms whatever the start-up took

.include ../../cells/pass_stage.spice
.include ../../cells/pg_boost.spice

.param tramp=2m

* supply ramps from 0 V in 100 us, bias from the supply
Vin VIN 0 PWL(0 0 100u {vdd})
Ibias VIN NB {ibias}
XMnb NB NB 0 0 sg13_hv_nmos w=1u l=4u

* pass stage, booster and domain
Xpass VIN VOUT PG pass_stage
Xboost VIN 0 VSENSE VOUT PG NB pg_boost
Rsense VOUT VSENSE 1
Cload VOUT 0 100p

* reference ramp sets how long VOUT takes to rise
Bref REF 0 V = {vref}*min(1, max(0, (time - 100u)/{tramp}))

* error amplifier stand-in, five times the one of boost_step so that VOUT follows the ramp; it
* needs VIN above 1 V
Bea 0 PG I = 5n*tanh((0.75*V(VSENSE) - V(REF))/0.07)*0.5*(1 + tanh((V(VIN) - 1.0)/0.05))

* load: 100 nA, 1 mA from 2.5 ms with a 10 us edge, drawing nothing near 0 V as logic does
Vstep STEP 0 PWL(0 0 2.5m 0 2.51m 1)
Bload VOUT 0 I = (100n + 999.9u*V(STEP))*0.5*(1 + tanh((V(VOUT) - 0.15)/40m))

.options method=gear reltol=1e-4
.save v(VOUT) v(PG)

.control
foreach ramp 0.2m 1m 2m
  alterparam tramp = $ramp
  reset
  tran 0.5u 2.8m
  meas tran ready_v find v(VOUT) at=2.49m
  meas tran late_min_v min v(VOUT) from=2.5m to=2.8m
  echo "ramp $ramp"
  print ready_v late_min_v
end
.endc
.end
