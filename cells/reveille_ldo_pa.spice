* reveille_ldo_pa: the regulator with its on-chip picoamp bias, wiring only
.include reveille_ldo.spice
.include pa_divider.spice

.subckt reveille_ldo_pa VIN VOUT VSENSE VREF IREF VSS
Xbias VIN VSS IREF IBIAS pa_divider
Xregulator VIN VOUT VSENSE VREF IBIAS VSS reveille_ldo
.ends reveille_ldo_pa
