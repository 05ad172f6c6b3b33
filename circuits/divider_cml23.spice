* CML 2/3 cell
.subckt divider_cml23 inp inn outp outn modin modout p ibias vdd vss

* Clock bias
* The clock devices are the latch tails. Their gates sit at the diode voltage through the
* bias resistors, so each carries its width times about 70 uA/um at the clock crossing.
* Without a tail device the data pairs keep enough headroom at 1.14 V and 125 C.
XMbias ibias ibias vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u
XCbias ibias vss cap_cmim w=6u l=6u
XRbiasp ibias ckp vss rppd w=0.5u l=40u b=0
XRbiasn ibias ckn vss rppd w=0.5u l=40u b=0

* Clock coupling
* 30 fF against about 15 fF of clock gates keeps the tank load near 13 fF a side.
XCinp inp ckp cap_cmim w=4.5u l=4.5u
XCinn inn ckn cap_cmim w=4.5u l=4.5u

* Prescaler master, masterp = nor(outp, swallowp), transparent while inp is low
* The series branch needs both outn and swallown, so either input high pulls masterp down.
* Loads of 1.7 kohm give about 0.45 V of swing and a keeper gain near 2 at 125 C.
XMtrack1 track1 ckn vss vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
XMhold1 hold1 ckp vss vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
XMdata1a mastern outn mid1 vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.4u pd=6.76u
XMdata1s mid1 swallown track1 vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.4u pd=6.76u
XMdata1b masterp outp track1 vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMdata1c masterp swallowp track1 vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMkeep1a mastern masterp hold1 vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMkeep1b masterp mastern hold1 vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XRload1a vdd masterp vss rppd w=1u l=6.2u b=0
XRload1b vdd mastern vss rppd w=1u l=6.2u b=0

* Prescaler slave, transparent while inp is high
XMtrack2 track2 ckp vss vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
XMhold2 hold2 ckn vss vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
XMdata2a outn masterp track2 vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMdata2b outp mastern track2 vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMkeep2a outn outp hold2 vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMkeep2b outp outn hold2 vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XRload2a vdd outp vss rppd w=1u l=6.2u b=0
XRload2b vdd outn vss rppd w=1u l=6.2u b=0

* Modulus latch, modout = outp and enable, transparent while inp is low
* It closes on the edge at which outp falls, so the next cell's modout has two input
* periods to settle. Half the prescaler current is enough for its two gate loads.
XMtrack3 track3 ckn vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
XMhold3 hold3 ckp vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
XMdata3a modoutb outp mid3 vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMdata3s mid3 enable track3 vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMdata3b modout outn track3 vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
XMdata3c modout enable_n track3 vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
XMkeep3a modoutb modout hold3 vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
XMkeep3b modout modoutb hold3 vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
XRload3a vdd modout vss rppd w=1u l=10u b=0
XRload3b vdd modoutb vss rppd w=1u l=10u b=0

* Swallow latch, transparent while inp is high
* swallowp holds masterp low for one more input period, which divides by 3.
XMtrack4 track4 ckp vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
XMhold4 hold4 ckn vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
XMdata4a swallown modout track4 vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
XMdata4b swallowp modoutb track4 vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
XMkeep4a swallown swallowp hold4 vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
XMkeep4b swallowp swallown hold4 vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
XRload4a vdd swallowp vss rppd w=1u l=10u b=0
XRload4b vdd swallown vss rppd w=1u l=10u b=0

* Modulus enable, static CMOS from modin and p
* modin arrives late in its window at the slow corner, so the gate is sized for speed.
XMnand1 enable_n modin nand vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMnand2 nand p vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
XMnand3 enable_n modin vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMnand4 enable_n p vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMinv1 enable enable_n vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMinv2 enable enable_n vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u

* Wire loads
* Clock nets span the four latches, about 40 um each.
Cwinp inp vss 1f
Cwinn inn vss 1f
Cwckp ckp vss 3f
Cwckn ckn vss 3f
* Latch outputs, 10 to 20 um
Cwmasterp masterp vss 3f
Cwmastern mastern vss 3f
Cwoutp outp vss 3f
Cwoutn outn vss 3f
Cwmodout modout vss 3f
Cwmodoutb modoutb vss 3f
Cwswallowp swallowp vss 3f
Cwswallown swallown vss 3f
Cwenable_n enable_n vss 1f
Cwenable enable vss 1f
.ends divider_cml23
