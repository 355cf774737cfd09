* run of the stress case
.subckt reveille_ldo VIN VOUT VSENSE VREF IBIAS VSS
Xa VIN N1 VSS VSS leaf
Xb VOUT N2 VSS N3 leaf
Xc N1 N4 other
.ends reveille_ldo
Xdut vin vout vsense vref ibias 0 reveille_ldo
