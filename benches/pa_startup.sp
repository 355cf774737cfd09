* pa_divider alone from a 100 us supply ramp, with a bare nanoamp source (no capacitance across it)
.include ../cells/pa_divider.spice
.include pa_sources.inc

* dc only for the operating point, ramped before the transient (as in wake.sp)
Vsup vin 0 dc {vdd}
Xdivider vin 0 iref iout pa_divider
Vout iout pin 0
XMref pin nb 0 0 sg13_hv_nmos w=1u l=4u
XMbh vin pin nb 0 sg13_hv_nmos w=1u l=1u
XMpd nb nb 0 0 sg13_hv_nmos w=1u l=4u

.control
set wr_singlescale
set wr_vecnames
op
let pa_iout_op = i(Vout)
print pa_iout_op
let vdd_v = v(vin)
* The fallback of the operating point at VIN = 0 in 10 us steps; benches/startup.sp says why.
* Sparse 1.3 for the operating point at VIN = 0; benches/startup.sp says why.
option sparse
optran 1 1 1 10u 20m 0
alter @vsup[pwl] = [ 0 0 100u $&vdd_v ]
save vin i(Vout)
tran 0.2u 1.5m 0 2u
let iout = i(Vout)
wrdata pa_startup.txt iout vin
.endc
