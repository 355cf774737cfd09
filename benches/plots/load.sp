* Reveille-LDO output voltage over load, 100 nA to 1 mA, operating points
.include ../../cells/reveille_ldo.spice
.include ../sources.inc

Vsup vin 0 {vdd}
Cbias vin ibias 100f
Xdut vin vout vsense vref ibias 0 reveille_ldo
Rwire vout vsense 1
Cload vout 0 100p

* load 10^V(decade), drawing nothing at 0 V as logic does
Vdecade decade 0 -7
Bload vout 0 I = pow(10, V(decade))*0.5*(1 + tanh((V(vout) - 0.15)/40m))

.control
set wr_singlescale
set wr_vecnames

* 20 points a decade, by continuation from 100 nA
dc Vdecade -7 -3 0.05
let iload = exp(ln(10)*v(decade))
let pg = v(xdut.pg)
wrdata load.txt iload vout pg
let vout_lo_v = vecmin(v(vout))
let vout_hi_v = vecmax(v(vout))
print vout_lo_v vout_hi_v
.endc
