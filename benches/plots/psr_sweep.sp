* Reveille-LDO supply rejection at 100 nA load, 1 Hz to 1 MHz
.include ../../cells/reveille_ldo.spice
.include ../sources.inc

Vsup vin 0 dc {vdd} ac 1
Cbias vin ibias 100f
Xdut vin vout vsense vref ibias 0 reveille_ldo
Rwire vout vsense 1
Cload vout 0 100p
Bload vout 0 I = 100n*0.5*(1 + tanh((V(vout) - 0.15)/40m))

.control
set wr_singlescale
set wr_vecnames
op
print v(vout)
ac dec 20 1 1meg
let psr = -vdb(vout)
wrdata psr.txt psr
meas ac vout_db find vdb(vout) at=10
let psr_db = -vout_db
print psr_db
.endc
