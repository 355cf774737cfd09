* Reveille-LDO start-up with a bare picoamp bias source (no capacitance across it), from a 100 us
* supply ramp and from a supply that steps on in 1 us
.include ../cells/reveille_ldo.spice
.include sources.inc
.include lv_nodes.inc

* dc only for the operating point, ramped before the transient (as in wake.sp)
Vsup vin 0 dc {vdd}
Xdut vin vout vsense vref ibias 0 reveille_ldo
Rwire vout vsense 1
Cload vout 0 100p
Bload vout 0 I = 100n*0.5*(1 + tanh((V(vout) - 0.15)/40m))

.control
set wr_singlescale
set wr_vecnames
save vout vin
op
let startup_vref = v(vout)
print startup_vref
let vdd_v = v(vin)
set supply = $&vdd_v

* The transient's operating point at VIN = 0 is a balance of leakage currents that Newton's
* method misses at slow_cold; it then falls back to the configuration's 20 ms transient (optran).
* Steps of 10 us reach the balance of 1 us steps (at slow_cold, node voltages within 0.1 mV, and
* the start-up and wake figures of five runs within 0.05 %) in a tenth of the time, so the start
* from 0 V sets them; the operating point at VDD above keeps the configuration's 1 us.
* The operating point at VIN = 0 is solved with Sparse 1.3, not the configuration's KLU: with
* every device off, KLU finds the matrix singular and falls back where Sparse's Newton converges
* (46 of this bench's 93 runs fell back with KLU in the CI run at 0c9eead, 34 with Sparse in the
* run at 282b1c6); the operating point at VDD above keeps KLU.
option sparse
optran 1 1 1 10u 20m 0
alter @vsup[pwl] = [ 0 0 100u $supply ]
tran 50n 3m 0 2u
wrdata startup.txt vout vin
wrdata lv.txt all

alter @vsup[pwl] = [ 0 0 1u $supply ]
tran 50n 3m 0 2u
wrdata instant.txt vout vin
wrdata lv_instant.txt all
.endc
