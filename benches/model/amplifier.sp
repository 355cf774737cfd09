* model block run: error amplifier output current against its input difference

Vdd vin 0 {vdd}

* NB from one bias unit, as the meter makes it
Ibias vin nb {ibias}
XMnb nb nb 0 0 sg13_hv_nmos w=1u l=4u

* meter current into tail_mirror: about the balance tail
Iin vin iin 0.5n
Xmirror vin 0 iin nb tail_m vcp tail_mirror
Vtail tail_a tail_m 0

* inputs: INN at the reference, INP ramped after 10 ms, in which the tail comes up at slow_cold
Vinn inn 0 {vref}
Vinp inp_base 0 {vref}
Vdelta inp inp_base dc 0 pwl(0 -0.1 10m -0.1 110m 0.1)

* OUT held below VIN; the amplifier's output current flows through Vmeas
Xamp vin 0 inp inn tail_a vcp outa error_amp
Vmeas outa pgn 0
Vpg vin pgn 0.4

.options abstol=1e-16 gmin=1e-15
.save v(inp) v(inn) i(Vtail) i(Vmeas)

.control
set wr_singlescale
set wr_vecnames

* light tail, PG at a light-load level
tran 100u 110m 10m 100u
let dv = v(inp) - v(inn)
let i_out = i(Vmeas)
let i_tail = i(Vtail)
wrdata model_amp_light.txt dv i_out i_tail
reset

* boosted tail
alter Iin dc = 50n
tran 100u 110m 10m 100u
let dv = v(inp) - v(inn)
let i_out = i(Vmeas)
let i_tail = i(Vtail)
wrdata model_amp_heavy.txt dv i_out i_tail
reset

* PG at the 1 mA level, for load regulation
alter Vpg dc = 0.9
tran 100u 110m 10m 100u
let dv = v(inp) - v(inn)
let i_out = i(Vmeas)
let i_tail = i(Vtail)
wrdata model_amp_pg_low.txt dv i_out i_tail
reset

* the input range's ends, for line regulation
foreach supply 1.5 2.0
  alter Vdd dc = $supply
  tran 100u 110m 10m 100u
  let dv = v(inp) - v(inn)
  let i_out = i(Vmeas)
  let i_tail = i(Vtail)
  wrdata model_amp_vin_{$supply}.txt dv i_out i_tail
  reset
end
.endc
.end
