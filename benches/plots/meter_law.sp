* meter law: the amplifier's tail against FB - VREF, ssf_meter loaded by tail_mirror and error_amp
.include ../../cells/ssf_meter.spice
.include ../../cells/tail_mirror.spice
.include ../../cells/error_amp.spice

* supplies: the meter and tail_mirror on their own source, as in the meter bench
Vdd vin 0 {vdd}
Vddm vinm 0 {vdd}

* bias current from VIN
Ibias vinm ibias_pin {ibias}
Rbias vinm ibias_pin 1e12
Cbias vinm ibias_pin 100f

* reference behind its filter
Vref vref_src 0 {vref}
Rref vref_src inn 10meg
Cref inn 0 10p

* input ramp
Vinp inp_base 0 {vref}
Vdelta inp_src inp_base dc 0 pwl(0 0 10m -0.3 12m -0.3 312m 0.3)
Rinp inp_src inp 1meg

Xmeter vinm 0 inp inn ibias_pin iout nb ssf_meter
Vabs iout iin 0
Xmirror vinm 0 iin nb tail_m vcp tail_mirror

* amplifier as the load of TAIL and VCP, inputs balanced, output 0.3 V below VIN
Vamp_in amp_in 0 {vref}
Vpg vin pg 0.3
Vtail tail_a tail_m 0
Xamp vin 0 amp_in amp_in tail_a vcp pg error_amp

.options abstol=1e-16 gmin=1e-15
.save v(inp) v(inn) i(Vabs) i(Vtail)

.control
set wr_singlescale
set wr_vecnames

op
let itail_bal_na = i(Vtail)*1e9
print itail_bal_na

* dV from 0 to -0.3 V, then to +0.3 V at 2 mV/ms, quasi-static as in the meter bench
tran 250u 312m 12m 50u
let dv = v(inp) - v(inn)
let i_oabs = i(Vabs)
let i_tail = i(Vtail)
linearize dv i_oabs i_tail
wrdata meter_law.txt dv i_oabs i_tail
.endc
.end
