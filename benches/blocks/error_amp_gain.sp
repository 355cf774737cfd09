* error_amp_gain: error_amp alone, low-frequency gain from the differential input to OUT

.include ../../cells/error_amp.spice

Vdd vin 0 {vdd}

* 2 nA tail sunk by a kit NMOS mirror, its output device the size of the tail device in tail_mirror
Iref vin ntd 2n
XMd ntd ntd 0 0 sg13_lv_nmos w=0.6u l=20u
XMt tail ntd 0 0 sg13_lv_nmos w=0.6u l=20u

* VCP as tail_mirror makes it: the self-cascode PMOS diode stack fed with about a tenth of the tail
Ivcp vcp 0 0.2n
XMb1 vcp vcp b1 vin sg13_hv_pmos w=4u l=1u
XMb2 b1 vcp b2 vin sg13_hv_pmos w=4u l=1u
XMb3 b2 vcp b3 vin sg13_hv_pmos w=4u l=1u
XMb4 b3 vcp y vin sg13_hv_pmos w=4u l=1u
XMa y vcp vin vin sg13_hv_pmos w=0.4u l=20u

* inputs at 0.9 V common mode behind 10 Mohm, 1 V differential ac.
* OUT is held 0.4 V below VIN by a servo to INN whose pole (0.16 pHz) is far below the
* lowest frequency measured.
Vinp inp_src 0 dc {vref} ac 0.5
Rinp inp_src inp 10meg
Rservo out filt 1e12
Cservo filt 0 1
Vshift filt inn_src dc {vdd - 0.4 - vref} ac 0.5
Rinn inn_src inn 10meg

* OUT's load: the pass device's gate and the Miller capacitor to VOUT, held at 1.2 V
Cgate out vin 1p
XCc out voutn cap_cmim w=35.6u l=35.6u
Vvout voutn 0 1.2

Xamp vin 0 inp inn tail vcp out error_amp

.options abstol=1e-16 gmin=1e-15

.control
op
print v(out) v(tail) v(vcp) v(inn)
ac dec 10 1e-6 1e4
let av = real(v(out))
meas ac av_lf find av at=1e-6
* a gain of the wrong sign (a swapped pair) reads as -100 dB
if av_lf > 0
  let gain_db = 20*log10(av_lf)
else
  let gain_db = -100
end
print gain_db
.endc
.end
