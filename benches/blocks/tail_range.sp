* tail_range: amplifier tail and cascode bias over the meter's input range

.include ../../cells/ssf_meter.spice
.include ../../cells/tail_mirror.spice
.include ../../cells/error_amp.spice

.param step = 0.225

Vdd vin 0 {vdd}

* bias and reference sources
Ibias vin ibias_pin {ibias}
Rbias vin ibias_pin 1e12
Cbias vin ibias_pin 100f

Vref vref_src 0 {vref}
Rref vref_src inn 10meg
Cref inn 0 10p

* input: swept in dc, stepped in transient
Vinp inp_base 0 {vref}
Vdelta inp_src inp_base dc 0 pwl(0 0 200u 0 201u {step})
Rinp inp_src inp 1meg

Xmeter vin 0 inp inn ibias_pin iabs nb ssf_meter
Xmirror vin 0 iabs nb tail_m vcp tail_mirror

* amplifier balanced, its output held 0.2 V below VIN
Vamp_in amp_in 0 {vref}
Vpg vin pg 0.2
Vtail tail_a tail_m 0
Xamp vin 0 amp_in amp_in tail_a vcp pg error_amp

.options abstol=1e-16 gmin=1e-15

.control
* tail and headroom against the input difference
dc Vdelta -0.3 0.3 5m
let itail = i(Vtail)
let vsd_mirror_diode = v(vin) - v(xamp.p1)
let vsd_mirror_out = v(vin) - v(xamp.p2)
let vsd_cascode_diode = v(xamp.p1) - v(xamp.d1)
let vsd_cascode_out = v(xamp.p2) - v(pg)
meas dc tail_0 find itail at=0
meas dc tail_m100 find itail at=-0.1
meas dc tail_p100 find itail at=0.1
meas dc tail_m225 find itail at=-0.225
meas dc tail_p225 find itail at=0.225
meas dc tail_m300 find itail at=-0.3
meas dc tail_p300 find itail at=0.3
meas dc vcp_bal_v find v(vcp) at=0
meas dc vcp_top_v find v(vcp) at=0.3
meas dc vsd_mirror_bal_v find vsd_mirror_out at=0
meas dc vsd_cascode_bal_v find vsd_cascode_out at=0
meas dc vsd_mirror_top_v find vsd_mirror_diode at=0.3
meas dc vsd_cascode_top_v find vsd_cascode_diode at=0.3
meas dc vsd_mirror_min_v min vsd_mirror_diode
meas dc vsd_cascode_diode_min_v min vsd_cascode_diode
meas dc iin_max_v max v(iabs)
let itail_bal_na = tail_0*1e9
let itail_m100_na = tail_m100*1e9
let itail_p100_na = tail_p100*1e9
let itail_m225_na = tail_m225*1e9
let itail_p225_na = tail_p225*1e9
let itail_m300_na = tail_m300*1e9
let itail_p300_na = tail_p300*1e9
print itail_bal_na itail_m100_na itail_p100_na itail_m225_na itail_p225_na itail_m300_na itail_p300_na

* time to ten times the balance tail after a 225 mV step, both signs
tran 50n 230u 0 0.2u
meas tran tail_before_up find i(Vtail) at=199u
let level = 10*tail_before_up
meas tran tail_cross_up when i(Vtail)=$&level rise=1 from=200u
let tail10_up_us = (tail_cross_up - 200u)*1e6
print tail10_up_us

alterparam step = -0.225
reset
tran 50n 230u 0 0.2u
meas tran tail_before_down find i(Vtail) at=199u
let level = 10*tail_before_down
meas tran tail_cross_down when i(Vtail)=$&level rise=1 from=200u
let tail10_down_us = (tail_cross_down - 200u)*1e6
print tail10_down_us
.endc
.end
