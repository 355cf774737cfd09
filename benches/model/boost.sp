* model block run: pg_boost's sense nodes and PG current under ramps of VSENSE

Vdd vin 0 {vdd}

* NB from one bias unit
Ibias vin nb {ibias}
XMnb nb nb 0 0 sg13_hv_nmos w=1u l=4u

* VSENSE ramped (set below); the discharge output sits on it, as in the regulator
Vs vs 0 dc 1.2
Xboost vin 0 vs vs pgb nb pg_boost

* PG held at the light-load level (set from the pass device's law); the booster's current into PG
* flows through Vmeas
Vmeas pgb pgn 0
Vpg vin pgn 0.4

.options abstol=1e-16 gmin=1e-15
.save v(vs) v(xboost.xd) v(xboost.gd) v(xboost.xu) i(Vmeas)

.control
set wr_singlescale
set wr_vecnames
* ramps of 250 mV at 0.3 to 1000 mV/us, falling (a wake) and rising (a recovery); a wake
* droops about 120 mV in 0.5 us
foreach rate 0.3 1 3 10 30 100 300 1000
  foreach sign -1 1
    let ramp = 0.25/($rate*1e3)
    let t1 = 10u
    let t2 = t1 + ramp
    let t3 = t2 + max(30u, ramp)
    let v2 = 1.2 + $sign*0.25
    alter @Vs[pwl] = [ 0 1.2 $&t1 1.2 $&t2 $&v2 $&t3 $&v2 ]
    let tstep = ramp/50
    tran $&tstep $&t3 0 $&tstep
    let vsense = v(vs)
    let xd = v(xboost.xd)
    let gd = v(xboost.gd)
    let xu = v(xboost.xu)
    let i_pg = i(Vmeas)
    wrdata model_boost_{$sign}_{$rate}.txt vsense xd gd xu i_pg
    reset
  end
end
.endc
.end
