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

* input: ramped slowly for the static law, then stepped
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

* abstol 10 fA: the meter's current is at least 1 nA everywhere it is read. At 0.1 fA each step of
* the 312 ms ramp on the extracted meter took about 25 Newton iterations; see benches/model/meter.sp.
* Sparse 1.3 over the configuration's KLU: on the meter's ramp KLU took 28 Newton iterations a
* time point against Sparse's 2, with singular-matrix warnings at PSP's noise nodes.
.options abstol=1e-14 gmin=1e-15 sparse
.save v(inp) v(inn) i(Vabs) i(Vtail) i(Vddm)

.control
set wr_singlescale
set wr_vecnames

op
let itail_bal_na = i(Vtail)*1e9
let iq_meter_na = -i(Vddm)*1e9
print itail_bal_na iq_meter_na

* The static law as a slow ramp, not a dc sweep: on the extracted meter (the followers' fingers as
* separate devices) Newton failed at many points of a dc sweep, and every failed point fell back
* to a 20 ms transient operating point. The ramp first moves dV from 0 to -0.3 V, then sweeps it
* to +0.3 V at 2 mV/ms, which is quasi-static: on the extracted meter at tt an upward and a
* downward ramp put the minimum 0.04 mV apart, and the dc sweep of the schematic within 0.01 mV.
alter @Vdelta[pwl] = [ 0 0 10m -0.3 12m -0.3 312m 0.3 ]
tran 250u 312m 12m 50u
let dv = v(inp) - v(inn)
let i_oabs = i(Vabs)
linearize dv i_oabs
wrdata meter_dc.txt dv i_oabs
* back to the deck's step source
reset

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
