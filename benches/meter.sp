* meter: ssf_meter loaded by tail_mirror and the amplifier's tail

.include ../cells/ssf_meter.spice
.include ../cells/tail_mirror.spice
.include ../cells/error_amp.spice

.param step = 0.225

* supplies: the meter and tail_mirror on their own source, to read their current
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

* input: swept in dc, stepped in transient
Vinp inp_base 0 {vref}
Vdelta inp_src inp_base dc 0 pwl(0 0 200u 0 201u {step})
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
.save v(inp) v(inn) i(Vabs) i(Vtail) i(Vddm)

.control
set wr_singlescale
set wr_vecnames

op
let itail_bal_na = i(Vtail)*1e9
let iq_meter_na = -i(Vddm)*1e9
print itail_bal_na iq_meter_na

dc Vdelta -0.3 0.3 0.5m
let dv = v(inp) - v(inn)
let i_oabs = i(Vabs)
wrdata meter_dc.txt dv i_oabs

tran 50n 240u 0 0.2u
let dv = v(inp) - v(inn)
let i_oabs = i(Vabs)
wrdata meter_up.txt dv i_oabs

alterparam step = -0.225
reset
tran 50n 240u 0 0.2u
let dv = v(inp) - v(inn)
let i_oabs = i(Vabs)
wrdata meter_down.txt dv i_oabs
.endc
.end
