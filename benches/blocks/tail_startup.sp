* tail_startup: amplifier tail through power-up with the feedback input far below the reference

.include ../../cells/ssf_meter.spice
.include ../../cells/tail_mirror.spice
.include ../../cells/error_amp.spice

* VIN ramps from 0 in 100 us; the feedback input waits at 50 mV, as while the pass gate is
* still held, then climbs to the reference at 3 mV/us, as it does with VOUT rising at 4 mV/us
Vdd vin 0 dc {vdd} pwl(0 0 100u {vdd})
Vinp inp_base 0 {vref}
Vdelta inp_src inp_base dc -0.85 pwl(0 -0.85 500u -0.85 783u 0)
Rinp inp_src inp 1meg

* bias and reference sources, as in the system benches
Bbias vin ibias_pin I = {ibias}*0.5*(1 + tanh((V(vin) - V(ibias_pin) - 0.15)/40m))
Rbias vin ibias_pin 1e12
Cbias vin ibias_pin 100f

Vref vref_src 0 {vref}
Rref vref_src inn 10meg
Cref inn 0 10p

Xmeter vin 0 inp inn ibias_pin iabs nb ssf_meter
Xmirror vin 0 iabs nb tail_m vcp tail_mirror

* amplifier as the load of TAIL and VCP, inputs balanced, output 0.2 V below VIN
Vamp_in amp_in 0 {vref}
Vpg vin pg 0.2
Vtail tail_a tail_m 0
Xamp vin 0 amp_in amp_in tail_a vcp pg error_amp

.options abstol=1e-16 gmin=1e-15

.control
* dc law: the tail with the input at 50 mV and at the reference
dc Vdelta -0.9 0.1 0.05
let itail = i(Vtail)
meas dc tail_dc_low find itail at=-0.85
meas dc tail_dc_bal find itail at=0

tran 0.2u 1.5m 0 2u

* 300 us after the ramp, input still at 50 mV
meas tran tail_400 find i(Vtail) at=400u
let tail_400_na = tail_400*1e9
let tail_dc_low_na = dc1.tail_dc_low*1e9
let tail_400_ratio = tail_400/dc1.tail_dc_low
print tail_400_na tail_dc_low_na tail_400_ratio

* while the input climbs from 50 mV to 0.6 V
meas tran tail_rise_min min i(Vtail) from=500u to=683u
let tail_rise_min_na = tail_rise_min*1e9
print tail_rise_min_na

* back at balance
meas tran tail_end find i(Vtail) at=1.45m
let tail_end_ratio = tail_end/dc1.tail_dc_bal
print tail_end_ratio

* highest voltage on the lv terminals
meas tran lv_o1_max_v max v(xmeter.o1)
meas tran lv_o2_max_v max v(xmeter.o2)
meas tran lv_g1_max_v max v(xmeter.g1)
meas tran lv_g2_max_v max v(xmeter.g2)
.endc
.end
