* tail_mirror: meter current to the amplifier tail (x4) and to the cascode bias VCP.
* The input diode drives the tail device directly: the amplifier's tail is an NMOS, so the published
* PMOS stage is not needed. The tail device sits here, beside the diode it is ratioed to.
.subckt tail_mirror VIN VSS IIN NB TAIL VCP

* input diode
* Four units of the amplifier's tail device in series, so the ratio holds at every corner
* (narrower or shorter copies of the lv device track it only within a factor of 2 to 6).
* lv: the diode sits below the meter output, under 0.6 V in every state.
XMin1 N1 IIN VSS VSS sg13_lv_nmos w=0.6u l=20u
XMin2 N2 IIN N1 VSS sg13_lv_nmos w=0.6u l=20u
XMin3 N3 IIN N2 VSS sg13_lv_nmos w=0.6u l=20u
XMin4 Z IIN N3 VSS sg13_lv_nmos w=0.6u l=20u
XMcas IIN IIN Z VSS sg13_lv_nmos w=2u l=0.5u

* amplifier tail, four times the input diode
* lv: TAIL, the pair's common source, stays below 1.1 V in every state.
XMT TAIL IIN VSS VSS sg13_lv_nmos w=0.6u l=20u

* cascode gate stack
* G, about 1.1 V from two long hv diodes at 100 pA, keeps the lv VCP copy below 1.3 V at any VIN.
XMnq PQ NB VSS VSS sg13_hv_nmos w=1u l=4u
XMpq PQ PQ VIN VIN sg13_hv_pmos w=1u l=4u
XMpg G PQ VIN VIN sg13_hv_pmos w=1u l=4u
XMg1 G G G2 VSS sg13_hv_nmos w=0.3u l=20u
XMg2 G2 G2 VSS VSS sg13_hv_nmos w=0.3u l=20u

* VCP branch
* About a tenth of the tail. Not unit copies, to keep IIN light; the VCP law needs this
* current only within a factor of 2.
* lv: drains under G minus a VGS, below 0.9 V in every state.
XMv1 M1 IIN VSS VSS sg13_lv_nmos w=0.3u l=10u
XMv2 M2 IIN M1 VSS sg13_lv_nmos w=0.3u l=10u
XMv3 M3 IIN M2 VSS sg13_lv_nmos w=0.3u l=10u
XMv4 M4 IIN M3 VSS sg13_lv_nmos w=0.3u l=10u
XMv5 M5 IIN M4 VSS sg13_lv_nmos w=0.3u l=10u
XMv6 M6 IIN M5 VSS sg13_lv_nmos w=0.3u l=10u
XMv7 M7 IIN M6 VSS sg13_lv_nmos w=0.3u l=10u
XMv8 X IIN M7 VSS sg13_lv_nmos w=0.3u l=10u
XMk VCP G X VSS sg13_hv_nmos w=4u l=1u
* self-cascode: Mb replicates the amplifier's w=4u l=1u cascode at its current density,
* Ma (about 1/50 of Mb) holds the mirror devices about 0.1 V from VIN in weak inversion,
* and more as the tail rises.
XMb1 VCP VCP B1 VIN sg13_hv_pmos w=4u l=1u
XMb2 B1 VCP B2 VIN sg13_hv_pmos w=4u l=1u
XMb3 B2 VCP B3 VIN sg13_hv_pmos w=4u l=1u
XMb4 B3 VCP Y VIN sg13_hv_pmos w=4u l=1u
XMa Y VCP VIN VIN sg13_hv_pmos w=0.4u l=20u
.ends tail_mirror
