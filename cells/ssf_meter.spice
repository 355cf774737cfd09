* ssf_meter: super-source-follower absolute voltage difference meter, offset form.
* Each Mdiff gate sits one lv PMOS diode drop (at a copy of IBIAS) below the other follower's
* output, so IOUT = 4 IBIAS cosh(0.8 dV / n VT): its minimum is set by IBIAS, not by the zero-VSG
* leakage of Mdiff, which spans more than three decades over the corners (the floor form gave
* no boost at 100 mV at slow_cold).
.subckt ssf_meter VIN VSS INP INN IBIAS IOUT NB

* bias input
* The IBIAS pin is the source of a common gate, XMcg, so the pin sits a fixed voltage below VIN
* and follows it: a supply edge moves no charge through the bias source's own capacitance (the
* bench's 100 fF), where a pin held at two VGS above VSS took 50 fC from a 0.5 V edge and held NB
* low for hundreds of us. GB is the PB branch's current one diode further down: XMrep is XMcg at
* four times its W/L with its bulk also on VIN, so VIN - IBIAS is VSG(XMpb) less about 50 mV:
* 0.41 V at tt, 0.51 V at slow_cold, 0.27 V at fast_hot, inside the source's compliance (at
* least 0.2 V) and above IB, XMcg's drain, at every corner. The PB branch carries no more current.
XMcg IB GB IBIAS VIN sg13_hv_pmos w=1u l=1u
XMrep GB GB PB VIN sg13_hv_pmos w=4u l=1u ng=4
* 0.2 pF to VIN: GB follows a supply edge, and NB cannot move the pin fast. With about 30 fF on
* GB a rise of NB pulled GB and the pin down, the bias source's 100 fF then pushed charge through
* XMcg into IB, and NB oscillated at about 4 kHz.
XCgb GB VIN cap_cmim w=11.5u l=11.5u

* bias reference
* NB is the gate of the unit w=1u l=4u that carries IBIAS; every copy uses that unit.
XMref IB NB VSS VSS sg13_hv_nmos w=1u l=4u
* beta helper: NB drives many gates and must settle well inside 1 ms. Four times the old unit's
* W/L, so IB stays below XMcg's source at slow_cold; long, so a supply edge on its drain moves its
* current little (w=10u l=0.5u moved NB 25 mV 20 us after a rising 0.5 V edge, this one 8 to
* 10 mV); no wider, since the pin's 100 pA alone charges its gate at power-up (w=16u took 0.8 ms).
XMbh VIN IB NB VSS sg13_hv_nmos w=4u l=4u
* helper load, one unit: a lighter one let NB overshoot after the VIN ramp, and the
* charge it then took from the bias pin held NB low for about 500 us
XMpd NB NB VSS VSS sg13_hv_nmos w=1u l=4u

* bias-ready detector and start-up of the input
* NBR follows VIN through XCk until NB is up; XMk then sinks a few nA, more than XCk couples in
* from a supply edge inside the input range (1.4 nA for 0.5 V in 5 us), and NBR rests at 0 V with
* no current. While NBR is up, XMgst pulls GB down, so XMcg conducts before NB has biased the PB
* branch (with GB at VIN the pin current had no path and NB stayed at 0 V).
XMk NBR NB VSS VSS sg13_hv_nmos w=10u l=1u
* off leakage holds NBR up through a slow ramp
XMkl NBR VIN VIN VIN sg13_hv_pmos w=2u l=0.5u
XCk VIN NBR cap_cmim w=3u l=3u
* narrow and long: a few tens of nA at most while NBR is up
XMgst GB NBR VSS VSS sg13_hv_nmos w=0.3u l=4u

* pmos bias
XMnp GB NB VSS VSS sg13_hv_nmos w=1u l=4u
XMpb PB PB VIN VIN sg13_hv_pmos w=1u l=4u
* 36 fF to VIN: PB follows a supply edge, so the follower bias holds through it. Held to VSS
* instead, PB stayed near the old VIN after a falling edge, the followers lost their bias and Mo
* pumped O and G up for about 1 ms.
XCpb PB VIN cap_cmim w=4.9u l=4.9u

* follower on INP
* Mi wide and fingered: low VGS for headroom at slow_cold, small drain on DI.
XMi1 DI1 INP O1 VSS sg13_hv_nmos w=10u l=1u ng=4
* 100 pA, below the 200 pA that O1 sinks, or Mo1 turns off
XMb1 DI1 PB VIN VIN sg13_hv_pmos w=1u l=4u
* small gate keeps DI1 fast
XMo1 O1 DI1 VIN VIN sg13_hv_pmos w=0.3u l=1.2u
* 24 fF to VIN: DI1 follows the power-up ramp while PB is still at VIN, so Mo1 stays off
* and does not pump O1 and G1 up (they then took about 1 ms to come down through 100 pA)
XCd1 DI1 VIN cap_cmim w=4u l=4u
* second sink: Mo1 sources at least 100 pA wherever the follower is in range
XMso1 O1 NB VSS VSS sg13_hv_nmos w=1u l=4u
* bootstrap, 54 fF: O1 steps with INP
XCb1 INP O1 cap_cmim w=6u l=6u

* follower on INN
XMi2 DI2 INN O2 VSS sg13_hv_nmos w=10u l=1u ng=4
XMb2 DI2 PB VIN VIN sg13_hv_pmos w=1u l=4u
XMo2 O2 DI2 VIN VIN sg13_hv_pmos w=0.3u l=1.2u
XCd2 DI2 VIN cap_cmim w=4u l=4u
XMso2 O2 NB VSS VSS sg13_hv_nmos w=1u l=4u
* 294 fF: O2 stays put while INP steps. Its bottom plate is on VSS: on the reference pin it
* passed the overshoot of O2 at a start-up (about 0.4 V) into VREF as 13 mV.
XCb2 O2 VSS cap_cmim w=14u l=14u

* offset diodes
* lv, bulk on its source: O, G and IOUT stay under 1.2 V in every state.
* l=6u sets the density at 100 pA high enough that the diode is saturated at fast_hot.
XMa1 G1 G1 O1 O1 sg13_lv_pmos w=0.3u l=6u
XMs1 G1 NB VSS VSS sg13_hv_nmos w=1u l=4u
* 96 fF: G1 falls with INP, where only the 100 pA sink would pull it
XCg1 INP G1 cap_cmim w=8u l=8u
XMa2 G2 G2 O2 O2 sg13_lv_pmos w=0.3u l=6u
XMs2 G2 NB VSS VSS sg13_hv_nmos w=1u l=4u
* 96 fF, as on INP, and to VSS as XCb2: with 294 fF G2 stayed high for about 400 us after O2
* overshot
XCg2 G2 VSS cap_cmim w=8u l=8u

* difference pair
* lv, bulk on its source (as the offset diodes). Two fingers of the diode's finger: 200 pA each at balance.
XMd1 IOUT G2 O1 O1 sg13_lv_pmos w=0.6u l=6u ng=2
XMd2 IOUT G1 O2 O2 sg13_lv_pmos w=0.6u l=6u ng=2

* power-up pull-down of G1
* K starts at 0 with VIN, and Mr, a copy of Mo1, lifts it once follower 1 sources current, so
* the pull-down acts from power-up until follower 1 first comes into range, while the feedback
* input climbs from 0 and its bootstrap caps lift G1. Mku defines K in dc (VIN, pull-down off)
* and ends a stalled start-up after a few ms. A 25 pA sink on K in its place made the detector
* a comparator that dc sweeps failed to solve where the follower leaves its range.
XMr1 K1 DI1 VIN VIN sg13_hv_pmos w=0.3u l=1.2u
* about 3 pA
XMku1 K1 PB VIN VIN sg13_hv_pmos w=0.3u l=40u
* 50 fF: Mr (about 1 nA once the follower sources) releases K in tens of us, where a bare
* node switched in 0.1 us and stalled the transient with 1 us steps
XCk1 K1 VSS cap_cmim w=5.77u l=5.77u
* J slews both ways against 400 pA: a CMOS inverter here switched in 0.1 us and stalled the
* transient with 5 us steps
XMq1 J1 K1 VIN VIN sg13_hv_pmos w=0.3u l=1u
XMjs1 J1 NB VSS VSS sg13_hv_nmos w=1u l=1u
XMw1 G1 J1 X1 VSS sg13_hv_nmos w=1u l=0.5u
* about 800 pA; small gate, since its drain moves with G1 and a 24 um2 copy kicked NB
XMp1 X1 NB VSS VSS sg13_hv_nmos w=2u l=1u

.ends ssf_meter
