* model block run: the amplifier's input offset, once nominal and once for each device's perturbation

Vdd vin 0 {vdd}

* NB from one bias unit
Ibias vin nb {ibias}
XMnb nb nb 0 0 sg13_hv_nmos w=1u l=4u

* VCP from one tail_mirror at the balance: 0.5 nA in, its TAIL held where the pair holds it
Iin vin iin 0.5n
Xmirror vin 0 iin nb tailm vcp tail_mirror
Vtailm tailm 0 0.4

* INN at the reference; every OUT held 0.4 V below VIN, as in the mismatch run
Vinn inn 0 {vref}
Vpg vin pgn 0.4

* copy
* the balance tail, 4 x 0.5 nA as tail_mirror passes it, from an ideal source: copies of the
* mirror's 100 pA gate stack made the operating point fail (a singular matrix) at tt and slow_cold
Itail_K tail_K 0 2n
Xamp_K vin 0 inp_K inn tail_K vcp out_K CELL
Vmeas_K out_K pgn 0
* INP = INN - 1 TOhm x the output current: the amplifier nulls its own output current, so
* V(INP) - V(INN) is its input offset (a loop gain of about 3e4 at the 2 nA tail)
Hnull_K inp_K inn Vmeas_K -1e12
* end copy

* a swept source that nothing else uses
Vpark park 0 0
Rpark park 0 1meg

.options abstol=1e-16 gmin=1e-15

.control
set wr_singlescale
set wr_vecnames
* two points
dc Vpark 0 0.001 0.001
wrdata model_offsets.txt v(inn) SAVE_OUTPUT
.endc
.end
