* reveille_ldo: the regulator, wiring only
.include ssf_meter.spice
.include tail_mirror.spice
.include error_amp.spice
.include pass_stage.spice
.include pg_boost.spice
.include fb_divider.spice

.subckt reveille_ldo VIN VOUT VSENSE VREF IBIAS VSS
Xmeter VIN VSS FB VREF IBIAS IABS NB ssf_meter
Xmirror VIN VSS IABS NB TAIL VCP tail_mirror
Xamp VIN VSS FB VREF TAIL VCP PG error_amp
Xpass VIN VOUT PG pass_stage
Xboost VIN VSS VSENSE VOUT PG NB pg_boost
Xdivider VSENSE FB VSS fb_divider
.ends reveille_ldo
