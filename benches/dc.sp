* Reveille-LDO output voltage over load, operating points
.include ../cells/reveille_ldo.spice
.include sources.inc

Vsup vin 0 {vdd}
Cbias vin ibias 100f
Xdut vin vout vsense vref ibias 0 reveille_ldo
Rwire vout vsense 1
Cload vout 0 100p

* load 10^V(decade): 100 nA, 1 uA, 10 uA, 100 uA, 1 mA
Vdecade decade 0 -7
Bload vout 0 I = pow(10, V(decade))*0.5*(1 + tanh((V(vout) - 0.15)/40m))

.control
dc Vdecade -7 -3 1
let vout_lo_v = vecmin(v(vout))
let vout_hi_v = vecmax(v(vout))
print vout_lo_v vout_hi_v
print v(vout)
let pg_v = v(xdut.pg)[0]
print pg_v
let pg_v = v(xdut.pg)[4]
print pg_v
let vcs_v = v(xdut.tail)[0]
print vcs_v
let vcs_v = v(xdut.tail)[4]
print vcs_v
.endc
