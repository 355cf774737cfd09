* pg_boost: capacitively coupled push-pull slew booster on the pass gate
.subckt pg_boost VIN VSS VSENSE VOUT PG NB

* PMOS bias diode, one NB unit
XMbn PB NB VSS VSS sg13_hv_nmos w=1u l=4u
XMpb PB PB VIN VIN sg13_hv_pmos w=1u l=4u
* 36 fF to VIN: PB follows a supply edge, so the thresholds and the sense biases hold through it
XCpb PB VIN cap_cmim w=4.9u l=4.9u

* pull-down sense bias
* Replica of the common gate stacked on a replica of the XD diode, at one PB unit. GD gives the
* two devices on XD the replica's density, so XD rests one diode drop above VSS.
XMrp GD PB VIN VIN sg13_hv_pmos w=1u l=4u
XMrc GD GD RD VSS sg13_hv_nmos w=2.5u l=0.5u
XMrd RD RD VSS VSS sg13_hv_nmos w=1u l=4u
* 96 fF holds GD while XD falls. Without it GD followed XD by about 40 % through the gate
* capacitance and the kick came late (step_min 0.92 instead of 0.99 V in boost_step at tt).
XCgd GD VSS cap_cmim w=8u l=8u

* pull-down sense: coupling cap into a common gate
* About 0.8 pF. With the threshold below the pull-down fires once about 0.27 nA flows through
* it, VOUT falling at about 0.3 mV/us (from the sizes), so it also catches the 1 mV/us fall
* through 100 nA after a release; the clamp below keeps that catch near the operating point.
XCfd VSENSE XD cap_cmim w=23u l=23u
* XD sinks: one NB unit and a diode (about 70 pA of the 170 pA idle at tt). A rise of VOUT
* (start-up, release) lifts XD and turns the common gate off. The diode then drains XD back
* within about 100 us, where the fixed sinks alone took milliseconds and left the pull-down
* asleep after start-up.
XMsd XD NB VSS VSS sg13_hv_nmos w=1u l=4u
XMdd XD XD VSS VSS sg13_hv_nmos w=0.5u l=4u
* two replicas
XMcd1 YD GD XD VSS sg13_hv_nmos w=2.5u l=0.5u
XMcd2 YD GD XD VSS sg13_hv_nmos w=2.5u l=0.5u

* supply fall: a common gate on GD, its source coupled from VIN
* About 34 fF: a 50 mV/us fall pulls about 1.7 nA through XMcw into YD, about 90 nA out of PG
* once past the threshold, so PG follows VIN.
XCvd VIN XW cap_cmim w=4.8u l=4.8u
XMsw XW NB VSS VSS sg13_hv_nmos w=1u l=4u
XMdw XW XW VSS VSS sg13_hv_nmos w=0.5u l=4u
XMcw YD GD XW VSS sg13_hv_nmos w=2.5u l=0.5u

* pull-down gain: 1:3 PMOS mirror, threshold, NMOS mirror onto PG
XMpd1 YD YD VIN VIN sg13_hv_pmos w=0.5u l=1u
XMpm1 ZD YD VIN VIN sg13_hv_pmos w=1.5u l=1u
* Threshold, 16 NB units: 1.6 nA against about 800 pA of mirror idle (XD's and XW's), so XMno is
* off at rest.
XMtd ZD NB VSS VSS sg13_hv_nmos w=16u l=4u
* Output 18 to 21 times the diode at every corner: equal lengths, so the ratio holds with
* process. A long diode gave 12 at ss and 25 at ff, and fast_hot rang after a release.
XMnd2 ZD ZD VSS VSS sg13_hv_nmos w=0.5u l=0.5u
XMno PG ZD VSS VSS sg13_hv_nmos w=10u l=0.5u

* pull-up sense bias
* A follower on GU restores XU and XV from below: a fall of VSENSE (a wake) or of VIN pulled them
* down, and their 100 pA took about 300 us to bring them back, blinding the pull-up to the next
* release. GU is a replica of the follower on a replica of the diode at one PB unit, held by a
* cap to VSS like GD.
XMgp GU PB VIN VIN sg13_hv_pmos w=1u l=4u
XMgf GU GU GR VSS sg13_hv_nmos w=1u l=1u
XMgd GR GR VSS VSS sg13_hv_nmos w=1u l=2u
XCgu GU VSS cap_cmim w=8u l=8u

* pull-up sense: coupling caps into an NMOS diode at VSS
* A rise of VSENSE flows into XMdu, and XMcu copies twice the diode's current into ZU. XU is
* referenced to VSS, so a supply edge does not reach it (a common gate biased from PB read a
* falling supply as a rising output).
* XCfu, about 0.15 pF against the threshold below: fires above about 3 mV/us of VSENSE, so it
* leaves the loop's own recovery after a step alone.
XCfu VSENSE XU cap_cmim w=10u l=10u
XMfu VIN GU XU VSS sg13_hv_nmos w=1u l=1u
XMdu XU XU VSS VSS sg13_hv_nmos w=1u l=2u
XMcu ZU XU VSS VSS sg13_hv_nmos w=2u l=2u

* supply rise: its own small node and output, since XCfu's 0.15 pF on XU took the injected
* current, and a supply edge must not discharge VOUT
* About 32 fF from VIN into a biased diode: a 50 mV/us rise gives about 1.6 nA, copied twice
* into ZV, about 90 nA into PG once past the threshold, so PG follows VIN.
XCvu VIN XV cap_cmim w=4.6u l=4.6u
XMfv VIN GU XV VSS sg13_hv_nmos w=1u l=1u
XMdv XV XV VSS VSS sg13_hv_nmos w=1u l=2u
XMcv ZV XV VSS VSS sg13_hv_nmos w=2u l=2u
* threshold, 8 PB units against 200 pA of idle, and a 40x PMOS mirror onto PG
XMtv ZV PB VIN VIN sg13_hv_pmos w=8u l=4u
XMpv2 ZV ZV VIN VIN sg13_hv_pmos w=0.5u l=2u
XMpvo PG ZV VIN VIN sg13_hv_pmos w=5u l=0.5u

* pull-up gain: threshold, PMOS mirror onto PG
* threshold, 8 PB units: 800 pA against 200 pA of idle. It costs nothing at rest and turns the
* pull-up off quickly once a release ends.
XMtu ZU PB VIN VIN sg13_hv_pmos w=8u l=4u
* output 50 to 80 times the diode
XMpu2 ZU ZU VIN VIN sg13_hv_pmos w=0.5u l=2u
XMpo PG ZU VIN VIN sg13_hv_pmos w=5u l=0.5u

* top-of-swing clamp
* A 1/140 replica of the pass device against two NB units: PG stops where the pass carries about
* 28 nA, below the 100 nA minimum load, so a release leaves PG near its light-load level.
XMrep R PG VIN VIN sg13_hv_pmos w=4u l=0.6u
XMrs R NB VSS VSS sg13_hv_nmos w=2u l=4u
* R falls once PG passes the clamp level, and XMcl takes PG's excess current. A small gate keeps R
* fast on its 200 pA.
XMcl DS R PG VIN sg13_hv_pmos w=0.5u l=0.5u

* overshoot discharge
* The clamp's current and a copy of the pull-up's, mirrored 40 times onto VOUT: they flow only
* while VOUT rises fast, or sits above regulation with PG pushed against the clamp.
* XMdl holds DS at 0 V at rest: leakage into DS alone lifted it to 0.18 V, where XMdis took about
* 1 nA from VOUT.
XMpc DS ZU VIN VIN sg13_hv_pmos w=1u l=0.5u
XMds DS DS VSS VSS sg13_hv_nmos w=1u l=1u
XMdl DS NB VSS VSS sg13_hv_nmos w=1u l=4u
XMdis VOUT DS VSS VSS sg13_hv_nmos w=40u l=1u

* bias-ready detector
* NBB follows VIN through XCk and the off leakage of XMkl until NB pulls it down. XMkl leaks
* about 8 pA at fast_hot. Once NB is up XMk sinks a few nA, more than XCk couples in from a
* supply edge inside the input range (1.4 nA for 0.5 V in 5 us), so only a power-up holds PG;
* two NB units let a supply dip re-arm the hold. It carries no current at rest, with NBB at 0 V.
XMk NBB NB VSS VSS sg13_hv_nmos w=10u l=1u
XMkl NBB VIN VIN VIN sg13_hv_pmos w=2u l=0.5u
XCk VIN NBB cap_cmim w=3u l=3u

* start-up hold of PG at VIN
* XMpu and XMpn pull PB down once NB is up and while the hold is still on: PB starts at VIN
* with about 0.3 pF of PMOS gate on it, which its one NB unit took 1.1 ms to bias at slow_cold,
* and H only rises on a biased PB. Without XMpn the pull-down also acted before NB was up, H
* rose early and a start-up with a bare bias source overshot to 1.8 V.
XMpu PU H PB VIN sg13_hv_pmos w=1u l=1u
XMpn PU NB VSS VSS sg13_hv_nmos w=4u l=1u
XMhn H NBB VSS VSS sg13_hv_nmos w=0.5u l=1u
XMhp H PB VIN VIN sg13_hv_pmos w=1u l=4u
XMh PG H VIN VIN sg13_hv_pmos w=1u l=1u

* wire load estimate
Cw_gd GD VSS 2f
Cw_rd RD VSS 1f
Cw_yd YD VSS 2f
Cw_zd ZD VSS 2f
Cw_xu XU VSS 2f
Cw_gu GU VSS 1f
Cw_xv XV VSS 2f
Cw_xw XW VSS 2f
Cw_zu ZU VSS 2f
Cw_zv ZV VSS 2f
Cw_h H VSS 1f
Cw_r R VSS 2f
Cw_ds DS VSS 2f
.ends pg_boost
