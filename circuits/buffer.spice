* Clock buffer
.subckt buffer inp inn ibias out vdd vss

* Bias termination
* Every stage biases itself, so the 50 uA from the bias block only needs a load.
XMdiode ibias ibias vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Input stage on inp
* 54 fF into a 1.2 um inverter loads the tank by 11 fF and passes about
* 0.85 V peak to peak to the gate.
XCstage1 inp gate1 cap_cmim w=6u l=6u
XRstage1 stage1 gate1 vss rppd w=0.5u l=98.19u b=0
XMstage1n stage1 gate1 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMstage1p stage1 gate1 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u

* Matching load on inn
* 8 fF stands in for the gate of stage 2.
XCdummy inn dummyin cap_cmim w=6u l=6u
XRdummy dummy dummyin vss rppd w=0.5u l=98.19u b=0
XMdummyn dummy dummyin vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMdummyp dummy dummyin vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
XCdummyload dummy vss cap_cmim w=2.31u l=2.31u

* Driver chain
* Stages 4 and 7, like stage 1, are AC-coupled and biased at their own trip point.
* At 6.25 GHz an inverter at fan-out 1.5 only just completes its swing, so a run
* of plain stages drifts in duty cycle, and each coupled stage pulls it back to
* 50 %. The coupling caps are ten times the gate they drive.
* At ss and 1.14 V the coupled stages lose swing and the output stops toggling.
XMstage2n stage2 stage1 vss vss sg13_lv_nmos w=1.8u l=0.13u ng=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u
XMstage2p stage2 stage1 vdd vdd sg13_lv_pmos w=3.6u l=0.13u ng=1 as=1.224p ad=1.224p ps=7.88u pd=7.88u
XMstage3n stage3 stage2 vss vss sg13_lv_nmos w=2.7u l=0.13u ng=1 as=0.918p ad=0.918p ps=6.08u pd=6.08u
XMstage3p stage3 stage2 vdd vdd sg13_lv_pmos w=5.4u l=0.13u ng=1 as=1.836p ad=1.836p ps=11.48u pd=11.48u
XCstage4 stage3 gate4 cap_cmim w=10.95u l=10.95u
XRstage4 stage4 gate4 vss rppd w=0.5u l=54.43u b=0
XMstage4n stage4 gate4 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMstage4p stage4 gate4 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMstage5n stage5 stage4 vss vss sg13_lv_nmos w=6u l=0.13u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u
XMstage5p stage5 stage4 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u
XMstage6n stage6 stage5 vss vss sg13_lv_nmos w=9u l=0.13u ng=4 as=2.385p ad=1.71p ps=15.62u pd=10.52u
XMstage6p stage6 stage5 vdd vdd sg13_lv_pmos w=18u l=0.13u ng=4 as=4.77p ad=3.42p ps=29.12u pd=19.52u
XCstage7 stage6 gate7 cap_cmim w=20.12u l=20.12u
XRstage7 stage7 gate7 vss rppd w=0.5u l=15.93u b=0
XMstage7n stage7 gate7 vss vss sg13_lv_nmos w=13.5u l=0.13u ng=7 as=2.854p ad=2.854p ps=18.39u pd=18.39u
XMstage7p stage7 gate7 vdd vdd sg13_lv_pmos w=27u l=0.13u ng=7 as=5.709p ad=5.709p ps=33.82u pd=33.82u
* 25 ps edges into the 150 fF sampler at typ
XMfinaln out stage7 vss vss sg13_lv_nmos w=20.3u l=0.13u ng=10 as=4.466p ad=3.857p ps=28.76u pd=24.1u
XMfinalp out stage7 vdd vdd sg13_lv_pmos w=40.6u l=0.13u ng=10 as=8.932p ad=7.714p ps=53.12u pd=44.4u

* Wire loads
* The inputs reach over to the tank and the output runs to the sampler. The
* bottom plate of each coupling cap adds 1 % of its value on the driving side.
Cwinp inp vss 3f
Cwinn inn vss 3f
Cwibias ibias vss 2f
Cwdummyin dummyin vss 2f
Cwdummy dummy vss 2f
Cwgate1 gate1 vss 2f
Cwstage1 stage1 vss 2f
Cwstage2 stage2 vss 2f
Cwstage3 stage3 vss 5f
Cwgate4 gate4 vss 2f
Cwstage4 stage4 vss 3f
Cwstage5 stage5 vss 4f
Cwstage6 stage6 vss 10f
Cwgate7 gate7 vss 2f
Cwstage7 stage7 vss 5f
Cwout out vss 10f
.ends buffer
