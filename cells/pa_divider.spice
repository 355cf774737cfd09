* pa_divider: on-chip picoamp bias, IOUT = IREF/8 from an R-2R ladder of hv PMOS units
.subckt pa_divider VIN VSS IREF IOUT

* One unit everywhere, w=4u l=10u: 40 um2 holds IOUT's mismatch to about 2 % (one sigma), and
* l=10u keeps IOUT within 0.2 % over the pin's 0.5 to 1.1 V. Diode and ladder share gate and
* bulk, so the ladder acts as one unit carrying IREF and splits it 1/2, 1/4, 1/8, 1/8 at any
* inversion level while its terminals stay saturated. Every unit has its source or bulk on VIN, so
* all are hv (lv would need every terminal under 1.3 V).

* input diode, one unit equivalent
XMd1 D1 IREF VIN VIN sg13_hv_pmos w=4u l=10u
XMd2 IREF IREF D1 VIN sg13_hv_pmos w=4u l=10u
XMd3 D2 IREF VIN VIN sg13_hv_pmos w=4u l=10u
XMd4 IREF IREF D2 VIN sg13_hv_pmos w=4u l=10u

* first stage, 1/2
XMa1 A1 IREF VIN VIN sg13_hv_pmos w=4u l=10u
* dumps into the start-up sense diode; SN, about 0.5 V, keeps it saturated
XMa2 SN IREF A1 VIN sg13_hv_pmos w=4u l=10u
XMr1 N1 IREF VIN VIN sg13_hv_pmos w=4u l=10u

* second stage, 1/4
XMb1 B1 IREF N1 VIN sg13_hv_pmos w=4u l=10u
XMb2 VSS IREF B1 VIN sg13_hv_pmos w=4u l=10u
XMr2 N2 IREF N1 VIN sg13_hv_pmos w=4u l=10u

* output, 1/8
XMo1 C1 IREF N2 VIN sg13_hv_pmos w=4u l=10u
XMo2 IOUT IREF C1 VIN sg13_hv_pmos w=4u l=10u

* termination, 1/8
XMt1 T1 IREF N2 VIN sg13_hv_pmos w=4u l=10u
XMt2 VSS IREF T1 VIN sg13_hv_pmos w=4u l=10u

* start-up
* The units' gate capacitance to their bulk lifts IREF with a power-up ramp, and the 800 pA sink
* alone took about 1 ms to open the ladder at slow_cold. K, lifted through Ck, pulls IREF down
* until the first stage's dump reaches SN, and Mk then holds K at VSS. No current at rest.
XMsn SN SN VSS VSS sg13_hv_nmos w=1u l=4u
XMk K SN VSS VSS sg13_hv_nmos w=10u l=4u
* 50 fF
XCk K VIN cap_cmim w=5.77u l=5.77u
XMs IREF K VSS VSS sg13_hv_nmos w=1u l=1u

.ends pa_divider
