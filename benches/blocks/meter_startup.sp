* meter_startup: bias and tail from a VIN ramp, and the lv nodes under stress

.include ../../cells/ssf_meter.spice
.include ../../cells/tail_mirror.spice
.include ../../cells/error_amp.spice

* VIN ramps from 0 in 100 us and the feedback input follows VOUT up;
* from 1.5 ms the feedback input visits 0 and 1.2 V (VOUT 1.6 V)
Vdd vin 0 pwl(0 0 100u {vdd})
Vinp inp_src 0 pwl(0 0 100u 0 300u {vref} 1.5m {vref} 1.55m 0 1.75m 0 1.8m 1.2 2m 1.2)
Rinp inp_src inp 1meg

* bias and reference sources
Ibias vin ibias_pin {ibias}
Rbias vin ibias_pin 1e12
Cbias vin ibias_pin 100f

Vref vref_src 0 {vref}
Rref vref_src inn 10meg
Cref inn 0 10p

Xmeter vin 0 inp inn ibias_pin iabs nb ssf_meter
Xmirror vin 0 iabs nb tail_m vcp tail_mirror

* amplifier balanced, its output at 0.8 VIN
Vamp_in amp_in 0 {vref}
Epg pg 0 vin 0 0.8
Vtail tail_a tail_m 0
Xamp vin 0 amp_in amp_in tail_a vcp pg error_amp

* reference unit at two drain voltages
Vu1 du1 0 0.15
XMu1 du1 nb 0 0 sg13_hv_nmos w=1u l=4u
Vu2 du2 0 1.0
XMu2 du2 nb 0 0 sg13_hv_nmos w=1u l=4u

.options abstol=1e-16 gmin=1e-15

.control
tran 0.2u 2m 0 2u

* settling from the VIN ramp
meas tran nb_final find v(nb) at=1.45m
let nb_error = abs(v(nb) - nb_final)/nb_final
meas tran nb_settle when nb_error=0.02 cross=LAST to=1.45m
meas tran tail_final find i(Vtail) at=1.45m
let tail_error = abs(i(Vtail) - tail_final)/tail_final
meas tran tail_settle when tail_error=0.1 cross=LAST to=1.45m
meas tran vcp_final find v(vcp) at=1.45m
let vcp_error = abs(v(vcp) - vcp_final)
meas tran vcp_settle when vcp_error=0.02 cross=LAST to=1.45m
let nb_settle_us = nb_settle*1e6
let tail_settle_us = tail_settle*1e6
let vcp_settle_us = vcp_settle*1e6
print nb_settle_us tail_settle_us vcp_settle_us

* NB against IBIAS
let unit_ratio_low = -i(Vu1)/1e-10
let unit_ratio_high = -i(Vu2)/1e-10
meas tran unit_ratio_015 find unit_ratio_low at=1.45m
meas tran unit_ratio_100 find unit_ratio_high at=1.45m

* highest voltage on lv terminals
meas tran lv_o_max_v max v(xmeter.o1)
meas tran lv_o2_max_v max v(xmeter.o2)
meas tran lv_g_max_v max v(xmeter.g1)
meas tran lv_g2_max_v max v(xmeter.g2)
meas tran lv_in_max_v max v(iabs)
meas tran lv_x_max_v max v(xmirror.x)
meas tran lv_z_max_v max v(xmirror.z)
.endc
.end
