* tail_mirror_row: tail-to-input current ratio of tail_mirror alone, at the meter's balance output

.include ../../cells/tail_mirror.spice

Vdd vin 0 {vdd}

* input: 500 pA, about the meter's output at balance, from VIN's side as its PMOS drains give it
Iin vin iin_src 500p
Rin vin iin_src 1e12
Cin vin iin_src 10f
Viin iin_src iin 0

* NB: the meter's bias diode (ssf_meter XMref) fed 100 pA
Inb vin nb 100p
Rnb vin nb 1e12
XMref nb nb 0 0 sg13_hv_nmos w=1u l=4u

* TAIL: the amplifier's common source, held at 0.3 V
Vtail tail_src 0 0.3
Vitail tail_src tail 0

* VCP: the amplifier's two cascode gates (error_amp XMC1, XMC2)
XMC1 vin vcp vin vin sg13_hv_pmos w=4u l=1u
XMC2 vin vcp vin vin sg13_hv_pmos w=4u l=1u

Xdut vin 0 iin nb tail vcp tail_mirror

.options abstol=1e-16 gmin=1e-15
.save i(Viin) i(Vitail) v(iin) v(vcp) v(nb) v(xdut.z)

.control
op
* both currents flow into the block
let iin_pa = i(Viin)*1e12
let itail_pa = i(Vitail)*1e12
let tail_ratio = itail_pa/iin_pa
let viin_v = v(iin)
let vcp_v = v(vcp)
let vz_v = v(xdut.z)
print iin_pa itail_pa tail_ratio viin_v vcp_v vz_v
.endc
.end
