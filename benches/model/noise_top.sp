* model block run: output noise of the whole regulator at 100 nA

* reference and bias as the system benches have them
Vref vref_src 0 dc {vref} ac 1
Rref vref_src vref 10meg
Cref vref 0 10p
Bbias vin ibias I = {ibias}*0.5*(1 + tanh((V(vin) - V(ibias) - 0.15)/40m))
Rbias vin ibias 1e12
Cbias vin ibias 100f
.nodeset v(vout)=1.2 v(vsense)=1.2 v(xdut.fb)=0.9

Vsup vin 0 {vdd}
Xdut vin vout vsense vref ibias 0 reveille_ldo
Rwire vout vsense 1
Cload vout 0 100p
Bload vout 0 I = 100n*0.5*(1 + tanh((V(vout) - 0.15)/40m))


.control
set wr_singlescale
set wr_vecnames
op
print v(vout)
noise v(vout) Vref dec 10 1 100k
setplot noise1
wrdata model_noise_regulator.txt onoise_spectrum
.endc
.end
