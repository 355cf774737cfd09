* model block run: meter law and its step response, at the amplifier's tail

* supplies
Vdd vin 0 {vdd}

* bias current from VIN
Ibias vin ibias_pin {ibias}
Rbias vin ibias_pin 1e12
Cbias vin ibias_pin 100f

* reference behind its filter
Vref vref_src 0 {vref}
Rref vref_src inn 10meg
Cref inn 0 10p

* input: the divider's tap stands behind 1 Mohm here
Vinp inp_base 0 {vref}
Vdelta inp_src inp_base dc 0
Rinp inp_src inp 1meg

Xmeter vin 0 inp inn ibias_pin iout nb ssf_meter
Xmirror vin 0 iout nb tail_m vcp tail_mirror

* amplifier as the load of TAIL and VCP, inputs balanced, output 0.3 V below VIN
Vamp_in amp_in 0 {vref}
Vpg vin pg 0.3
Vtail tail_a tail_m 0
Xamp vin 0 amp_in amp_in tail_a vcp pg error_amp

* abstol 10 fA: every current read here is above 1 nA. At 0.1 fA each ramp step of the extracted
* meter took about 25 Newton iterations (1 fA: 12, 10 fA: 2); the law, and both step responses, moved
* by less than 3e-4 of their peak in a tt run of this deck at 10 fA against 0.1 fA.
.options abstol=1e-14 gmin=1e-15
.save v(inp) v(inn) i(Vtail)

.control
set wr_singlescale
set wr_vecnames

* static law: a slow ramp (4 mV/ms), since dc sweeps fail Newton on the extracted meter
alter @Vdelta[pwl] = [ 0 0 10m -0.3 12m -0.3 162m 0.3 ]
tran 125u 162m 12m 25u
let dv = v(inp) - v(inn)
let i_tail = i(Vtail)
linearize dv i_tail
wrdata model_meter_law.txt dv i_tail
reset

* falling input, the wake's sign, at two depths: step in 1 us, back after 100 us
alter @Vdelta[pwl] = [ 0 0 200u 0 201u -0.15 300u -0.15 301u 0 ]
tran 50n 500u 0 0.2u
let dv = v(inp) - v(inn)
let i_tail = i(Vtail)
wrdata model_meter_deep.txt dv i_tail
reset
alter @Vdelta[pwl] = [ 0 0 200u 0 201u -0.06 300u -0.06 301u 0 ]
tran 50n 500u 0 0.2u
let dv = v(inp) - v(inn)
let i_tail = i(Vtail)
wrdata model_meter_shallow.txt dv i_tail
.endc
.end
