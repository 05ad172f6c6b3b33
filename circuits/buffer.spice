* Clock buffer
.subckt buffer inp inn ibias out vdd vss

* Tail mirror, 16 x 50 uA
XMdiode ibias ibias vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMtail tail ibias vss vss sg13_lv_nmos w=64u l=1u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u

* Input coupling
* 30 fF against the pair's gate keeps the tank load near 14 fF a side and still
* passes about 0.65 V peak to peak to the gates.
XCinp inp gatep cap_cmim w=4.47u l=4.47u
XCinn inn gaten cap_cmim w=4.47u l=4.47u
XRgatep gatep gatebias vss rppd w=0.5u l=39.11u b=0
XRgaten gaten gatebias vss rppd w=0.5u l=39.11u b=0

* Gate bias at 0.71 vdd
* The pair's source then sits 0.25 V above vss, which the tail needs.
XRtop vdd gatebias vss rppd w=0.5u l=34.19u b=0
XRbottom gatebias vss vss rppd w=0.5u l=83.42u b=0
XCgatebias gatebias vss cap_cmim w=11.55u l=11.55u

* Input pair and loads, 1 kohm and 0.8 mA
XMinp cmln gatep tail vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
XMinn cmlp gaten tail vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
XRloadp vdd cmlp vss rppd w=2u l=7.47u b=0
XRloadn vdd cmln vss rppd w=2u l=7.47u b=0

* Self-biased inverters
* Every inverter uses 1u NMOS and 2u PMOS fingers, so all stages trip at the same
* input level. The second stage is coupled again to drop the offset of the first.
XCcouple cmln restore cap_cmim w=8.16u l=8.16u
XMrestoren swing restore vss vss sg13_lv_nmos w=3u l=0.13u ng=3 as=0.72p ad=0.72p ps=5.44u pd=5.44u
XMrestorep swing restore vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u
XRfeedback swing restore vss rppd w=0.5u l=98.19u b=0
XCcouple2 swing restore2 cap_cmim w=8.16u l=8.16u
XMrestore2n swing2 restore2 vss vss sg13_lv_nmos w=3u l=0.13u ng=3 as=0.72p ad=0.72p ps=5.44u pd=5.44u
XMrestore2p swing2 restore2 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u
XRfeedback2 swing2 restore2 vss rppd w=0.5u l=98.19u b=0

* Matching load on cmlp
XCdummy cmlp dummyin cap_cmim w=8.16u l=8.16u
XMdummyn dummyout dummyin vss vss sg13_lv_nmos w=3u l=0.13u ng=3 as=0.72p ad=0.72p ps=5.44u pd=5.44u
XMdummyp dummyout dummyin vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u
XRdummy dummyout dummyin vss rppd w=0.5u l=98.19u b=0

* Driver chain into 150 fF
* At 6.25 GHz these stages run near their speed limit and roughly double any duty
* error at each stage. Only the fast corner reaches a steady rail-to-rail output,
* so the chain still needs a duty-cycle loop or a lower fan-out.
XMdrive1n drive1 swing2 vss vss sg13_lv_nmos w=4u l=0.13u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
XMdrive1p drive1 swing2 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
XMdrive2n drive2 drive1 vss vss sg13_lv_nmos w=10u l=0.13u ng=10 as=2.2p ad=1.9p ps=16.4u pd=13.8u
XMdrive2p drive2 drive1 vdd vdd sg13_lv_pmos w=20u l=0.13u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u
XMdrive3n out drive2 vss vss sg13_lv_nmos w=25u l=0.13u ng=25 as=4.9p ad=4.9p ps=35.8u pd=35.8u
XMdrive3p out drive2 vdd vdd sg13_lv_pmos w=50u l=0.13u ng=25 as=9.8p ad=9.8p ps=61.8u pd=61.8u

* Wire loads
* The output runs to the sampler, and the inputs reach over to the tank.
Cwinp inp vss 3f
Cwinn inn vss 3f
Cwgatep gatep vss 2f
Cwgaten gaten vss 2f
Cwtail tail vss 2f
Cwibias ibias vss 2f
Cwcmlp cmlp vss 3f
Cwcmln cmln vss 3f
Cwrestore restore vss 2f
Cwswing swing vss 2f
Cwrestore2 restore2 vss 2f
Cwswing2 swing2 vss 2f
Cwdummyin dummyin vss 2f
Cwdummyout dummyout vss 1f
Cwdrive1 drive1 vss 3f
Cwdrive2 drive2 vss 4f
Cwout out vss 10f
.ends buffer
