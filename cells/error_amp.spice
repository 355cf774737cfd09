* error_amp: NMOS-input amplifier, cascoded PMOS mirror load, adaptive tail
.subckt error_amp VIN VSS INP INN TAIL VCP OUT

* input pair
* hv: OUT reaches VIN. 8 um2 each for offset; W/L = 2 keeps the tail node above
* 0.2 V with a boosted 1 uA tail at slow_cold.
XMN1 D1 INP TAIL VSS sg13_hv_nmos w=4u l=2u
XMN2 OUT INN TAIL VSS sg13_hv_nmos w=4u l=2u

* mirror load
XMP1 P1 D1 VIN VIN sg13_hv_pmos w=2u l=4u
XMP2 P2 D1 VIN VIN sg13_hv_pmos w=2u l=4u

* cascodes
* Keep PG's swing to within about 0.2 V of VIN; VCP tracks the tail.
XMC1 D1 VCP P1 VIN sg13_hv_pmos w=4u l=1u
XMC2 OUT VCP P2 VIN sg13_hv_pmos w=4u l=1u

.ends error_amp
