* Clock buffer
.subckt buffer inp inn ibias out vdd vss

* Bias termination
* The CML pair has no tail, so the 50 uA from the bias block only needs a load.
XMdiode ibias ibias vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* CML stage
* The tank swings each side from near vss to near vdd around 0.54 V, so a tail
* device would sit in triode at ss and 1.14 V and only cut the swing. The pair's
* sources go to vss instead and each side switches fully. 1.25 kohm over the pair's
* on resistance brings each output to about 0.1 and 1.0 V at ss and -40 C, the swing
* that the first coupled inverter needs there. On the regulated rail the tank's top
* falls to 0.81 V at slow, and 16 um keeps the swing there, where 10 um gave a duty
* cycle of 60 %. The pair loads each tank side with about 30 fF.
XMinp cmln inp vss vss sg13_lv_nmos w=16u l=0.13u ng=6 as=3.92p ad=3.2p ps=26.2u pd=19.2u
XMinn cmlp inn vss vss sg13_lv_nmos w=16u l=0.13u ng=6 as=3.92p ad=3.2p ps=26.2u pd=19.2u
XRloadp vdd cmlp vss rppd w=1u l=4u b=0
XRloadn vdd cmln vss rppd w=1u l=4u b=0

* Matching load on cmlp
XCdummy0 cmlp dummygate0 cap_cmim w=16.43u l=16.43u
XRdummy0 dummy0 dummygate0 vss rppd w=0.5u l=6.5u b=0
XMdummy0n dummy0 dummygate0 vss vss sg13_lv_nmos w=4.5u l=0.13u ng=2 as=1.53p ad=0.855p ps=10.36u pd=5.26u
XMdummy0p dummy0 dummygate0 vdd vdd sg13_lv_pmos w=9u l=0.13u ng=3 as=2.16p ad=2.16p ps=13.44u pd=13.44u
XMdummy1n dummy1 dummy0 vss vss sg13_lv_nmos w=5.4u l=0.13u ng=3 as=1.296p ad=1.296p ps=8.64u pd=8.64u
XMdummy1p dummy1 dummy0 vdd vdd sg13_lv_pmos w=10.8u l=0.13u ng=4 as=2.862p ad=2.052p ps=18.32u pd=12.32u

* CMOS chain into the sampler
* Every stage is 1.2 times the one before, and the last one drives 150 fF at the
* same fan-out. At ss, 1.14 V and 6.25 GHz an inverter does not quite finish its
* swing in half a period, so a duty error grows by 1.3 or more a stage and a plain
* chain stops within a few stages. Every second stage is therefore AC-coupled and
* biased from its own output through the rppd, which holds the gate at the output's
* average and so restarts each pair of stages near 50 %. The coupling caps are 20
* (first stage) and 10 times the gate they drive. Each bias resistor gives a time
* constant near 1.5 ns, so that the five loops, which settle one after another, are
* done within about 10 ns.
XCstage0 cmln gate0 cap_cmim w=16.43u l=16.43u
XRstage0 stage0 gate0 vss rppd w=0.5u l=6.5u b=0
XMstage0n stage0 gate0 vss vss sg13_lv_nmos w=4.5u l=0.13u ng=2 as=1.53p ad=0.855p ps=10.36u pd=5.26u
XMstage0p stage0 gate0 vdd vdd sg13_lv_pmos w=9u l=0.13u ng=3 as=2.16p ad=2.16p ps=13.44u pd=13.44u
XMstage1n stage1 stage0 vss vss sg13_lv_nmos w=5.4u l=0.13u ng=3 as=1.296p ad=1.296p ps=8.64u pd=8.64u
XMstage1p stage1 stage0 vdd vdd sg13_lv_pmos w=10.8u l=0.13u ng=4 as=2.862p ad=2.052p ps=18.32u pd=12.32u

XCstage2 stage1 gate2 cap_cmim w=13.96u l=13.96u
XRstage2 stage2 gate2 vss rppd w=0.5u l=9.0u b=0
XMstage2n stage2 gate2 vss vss sg13_lv_nmos w=6.5u l=0.13u ng=3 as=1.56p ad=1.56p ps=10.11u pd=10.11u
XMstage2p stage2 gate2 vdd vdd sg13_lv_pmos w=13u l=0.13u ng=4 as=3.445p ad=2.47p ps=21.62u pd=14.52u
XMstage3n stage3 stage2 vss vss sg13_lv_nmos w=7.8u l=0.13u ng=4 as=2.067p ad=1.482p ps=13.82u pd=9.32u
XMstage3p stage3 stage2 vdd vdd sg13_lv_pmos w=15.6u l=0.13u ng=5 as=3.432p ad=3.432p ps=20.92u pd=20.92u

XCstage4 stage3 gate4 cap_cmim w=16.70u l=16.70u
XRstage4 stage4 gate4 vss rppd w=0.5u l=6.3u b=0
XMstage4n stage4 gate4 vss vss sg13_lv_nmos w=9.3u l=0.13u ng=5 as=2.046p ad=2.046p ps=13.36u pd=13.36u
XMstage4p stage4 gate4 vdd vdd sg13_lv_pmos w=18.6u l=0.13u ng=6 as=4.464p ad=3.534p ps=27.68u pd=20.88u
XMstage5n stage5 stage4 vss vss sg13_lv_nmos w=11.2u l=0.13u ng=6 as=2.688p ad=2.128p ps=17.81u pd=13.48u
XMstage5p stage5 stage4 vdd vdd sg13_lv_pmos w=22.4u l=0.13u ng=7 as=4.736p ad=4.736p ps=28.56u pd=28.56u

XCstage6 stage5 gate6 cap_cmim w=20.05u l=20.05u
XRstage6 stage6 gate6 vss rppd w=0.5u l=4.4u b=0
XMstage6n stage6 gate6 vss vss sg13_lv_nmos w=13.4u l=0.13u ng=7 as=2.833p ad=2.833p ps=18.27u pd=18.27u
XMstage6p stage6 gate6 vdd vdd sg13_lv_pmos w=26.8u l=0.13u ng=9 as=5.539p ad=5.539p ps=33.5u pd=33.5u
XMstage7n stage7 stage6 vss vss sg13_lv_nmos w=16.1u l=0.13u ng=8 as=3.663p ad=3.059p ps=23.77u pd=19.14u
XMstage7p stage7 stage6 vdd vdd sg13_lv_pmos w=32.2u l=0.13u ng=11 as=6.557p ad=6.557p ps=39.61u pd=39.61u

XCstage8 stage7 gate8 cap_cmim w=24.06u l=24.06u
XRstage8 stage8 gate8 vss rppd w=0.5u l=3.0u b=0
XMstage8n stage8 gate8 vss vss sg13_lv_nmos w=19.3u l=0.13u ng=10 as=4.246p ad=3.667p ps=27.56u pd=23.1u
XMstage8p stage8 gate8 vdd vdd sg13_lv_pmos w=38.6u l=0.13u ng=13 as=7.779p ad=7.779p ps=46.81u pd=46.81u
XMstage9n stage9 stage8 vss vss sg13_lv_nmos w=23.2u l=0.13u ng=12 as=4.988p ad=4.408p ps=32.23u pd=27.76u
XMstage9p stage9 stage8 vdd vdd sg13_lv_pmos w=46.4u l=0.13u ng=15 as=9.28p ad=9.28p ps=55.49u pd=55.49u
XMfinaln out stage9 vss vss sg13_lv_nmos w=27.9u l=0.13u ng=14 as=5.899p ad=5.301p ps=37.81u pd=33.22u
XMfinalp out stage9 vdd vdd sg13_lv_pmos w=55.8u l=0.13u ng=19 as=11.04p ad=11.04p ps=66.26u pd=66.26u

* Wire loads
* The inputs reach over to the tank and the output runs to the sampler. The bottom
* plate of each coupling cap adds 1 % of its value on the driving side.
Cwinp inp vss 3.0f
Cwinn inn vss 3.0f
Cwibias ibias vss 2.0f
Cwcmlp cmlp vss 6.0f
Cwcmln cmln vss 6.0f
Cwdummygate0 dummygate0 vss 1.0f
Cwdummy0 dummy0 vss 1.7f
Cwdummy1 dummy1 vss 1.8f
Cwgate0 gate0 vss 1.0f
Cwstage0 stage0 vss 1.7f
Cwstage1 stage1 vss 4.7f
Cwgate2 gate2 vss 1.0f
Cwstage2 stage2 vss 2.0f
Cwstage3 stage3 vss 6.4f
Cwgate4 gate4 vss 1.0f
Cwstage4 stage4 vss 2.4f
Cwstage5 stage5 vss 8.7f
Cwgate6 gate6 vss 1.0f
Cwstage6 stage6 vss 3.0f
Cwstage7 stage7 vss 12.1f
Cwgate8 gate8 vss 1.0f
Cwstage8 stage8 vss 3.9f
Cwstage9 stage9 vss 4.5f
Cwout out vss 10.0f
.ends buffer
