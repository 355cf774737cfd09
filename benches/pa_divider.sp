* pa_divider alone: IOUT against IREF/8 into a copy of the meter's bias pin, and its compliance
.include ../cells/pa_divider.spice
.include pa_sources.inc

Vsup vin 0 {vdd}
Ciref iref_sink 0 100f

* divider on the meter's bias pin: XMref, the beta helper XMbh and its load XMpd, as in ssf_meter
Xdivider vin 0 iref iout pa_divider
Vout iout pin 0
XMref pin nb 0 0 sg13_hv_nmos w=1u l=4u
XMbh vin pin nb 0 sg13_hv_nmos w=1u l=1u
XMpd nb nb 0 0 sg13_hv_nmos w=1u l=4u

* second divider, its output held by a source: 1.1 V is above the pin at every corner (1.01 V
* at slow_cold), 0.5 V below it (0.52 V at fast_hot)
Xheld vin 0 iref_held held pa_divider
Vheld held 0 0.5
Vheld_iref iref_held iref_held_sink 0
Bheld_iref iref_held_sink 0 I = {iref}*0.5*(1 + tanh((V(iref_held_sink) - 0.15)/40m))
Rheld_iref iref_held_sink 0 1e12

.control
op
let ratio_pct = 100*(8*i(Vout)/i(Viref) - 1)
let pin_v = v(pin)
let iref_v = v(iref)
print ratio_pct pin_v iref_v

* compliance: the same divider's output at 0.5 V and 1.1 V
let iout_low = i(Vheld)
set low = $&iout_low
alter Vheld dc = 1.1
op
let compliance_pct = 100*abs(i(Vheld)/$low - 1)
print compliance_pct
.endc
