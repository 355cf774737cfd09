* ssf_meter_row: rise of the meter's output current at 100 mV of input difference, ssf_meter alone

.include ../../cells/ssf_meter.spice

Vdd vin 0 {vdd}

* bias current from VIN
Ibias vin ibias_pin {ibias}
Rbias vin ibias_pin 1e12
Cbias vin ibias_pin 100f

* INN: the reference behind its filter
Vref vref_src 0 {vref}
Rref vref_src inn 10meg
Cref inn 0 10p

* INP: swept around the reference, on a grid offset from 0 and +-100 mV (a measure that lands on a
* grid point can miss it)
Vinp inp_base 0 {vref}
Vdelta inp_src inp_base 0
Rinp inp_src inp 1meg

* IOUT's load: tail_mirror's input, four lv units w=0.6u l=20u in series under a w=2u l=0.5u cascode diode
Vabs iout iin 0
XMcas iin iin z 0 sg13_lv_nmos w=2u l=0.5u
XMin4 z iin n3 0 sg13_lv_nmos w=0.6u l=20u
XMin3 n3 iin n2 0 sg13_lv_nmos w=0.6u l=20u
XMin2 n2 iin n1 0 sg13_lv_nmos w=0.6u l=20u
XMin1 n1 iin 0 0 sg13_lv_nmos w=0.6u l=20u

Xdut vin 0 inp inn ibias_pin iout nb ssf_meter

.options abstol=1e-16 gmin=1e-15
.save v(inp) v(inn) i(Vabs)

.control
dc Vdelta -0.1125 0.1125 5m
let dv = v(inp) - v(inn)
let iout_a = i(Vabs)
meas dc i_zero find iout_a when dv=0
meas dc i_minus find iout_a when dv=-0.1
meas dc i_plus find iout_a when dv=0.1
let i_zero_pa = i_zero*1e12
let i_minus_pa = i_minus*1e12
let i_plus_pa = i_plus*1e12
print i_zero_pa i_minus_pa i_plus_pa
* the smaller rise of the two; a current of the wrong sign reads as 0
let rise_ratio = 0
if i_zero > 0
  if i_minus < i_plus
    let rise_ratio = i_minus/i_zero
  else
    let rise_ratio = i_plus/i_zero
  end
end
print rise_ratio
.endc
.end
