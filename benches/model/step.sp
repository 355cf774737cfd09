* model block run: the regulator's wake step on transistors, as the wake bench drives it

* reference and bias as the system benches have them
Vref vref_src 0 {vref}
Rref vref_src vref 10meg
Cref vref 0 10p
Bbias vin ibias I = {ibias}*0.5*(1 + tanh((V(vin) - V(ibias) - 0.15)/40m))
Rbias vin ibias 1e12
Cbias vin ibias 100f
.nodeset v(vout)=1.2 v(vsense)=1.2 v(xdut.fb)=0.9

Vsup vin 0 dc {vdd}
Xdut vin vout vsense vref ibias 0 reveille_ldo
Rwire vout vsense 1
Cload vout 0 100p

* load: 100 nA, then 1 mA from 2.5 ms with a 10 us edge
Vstep step 0 dc 0 PWL(0 0 2.5m 0 2.51m 1)
Bload vout 0 I = (100n + 999.9u*V(step))*0.5*(1 + tanh((V(vout) - 0.15)/40m))

.control
set wr_singlescale
set wr_vecnames
save vout vin step xdut.pg xdut.tail xdut.fb

dc Vstep 0 1 10m
let step_vref_light = vout[0]
let step_vref_heavy = vout[100]
print step_vref_light step_vref_heavy

let vdd_v = vin[0]
alter @vsup[pwl] = [ 0 0 100u $&vdd_v ]
tran 50n 3.0m 0 1u
let iload = 100n + 999.9u*v(step)
let pg = v(xdut.pg)
let fb = v(xdut.fb)
let tail = v(xdut.tail)
wrdata model_step.txt vout iload pg fb tail
.endc
.end
