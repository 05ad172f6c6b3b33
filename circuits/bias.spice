* Bias generator
.subckt bias en iref ibias_div ibias_buf v035 v060 v085 vdd vss

* Supply ladder, 7:5:5:7 kohm
* The lengths allow for the 100 ohm of contact heads in each piece, so the taps sit at
* 7/24, 12/24 and 17/24 of vdd. About 6 kohm at the middle tap lets 21 pF settle
* through a 1 kohm gate well inside 1 us.
XRladder1 vss v035 vss rppd w=1u l=27.02u b=0
XRladder2 v035 v060 vss rppd w=1u l=19.19u b=0
XRladder3 v060 v085 vss rppd w=1u l=19.19u b=0
XRladder4 v085 vdd vss rppd w=1u l=27.02u b=0

* Reference resistor, 24 kohm for 25 uA at v060
XRref sense vss vss rppd w=1u l=93.58u b=0

* Mirror, 12.5 uA for each 8u of width
* L = 1u keeps the error from unequal drain voltages below 1 %.
XMref sense mirror vdd vdd sg13_lv_pmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XMiref iref mirror vdd vdd sg13_lv_pmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XMdiv ibias_div mirror vdd vdd sg13_lv_pmos w=32u l=1u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
XMbuf ibias_buf mirror vdd vdd sg13_lv_pmos w=32u l=1u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
XMfeed tailbias mirror vdd vdd sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* Amplifier tail, 12.5 uA
XMbias tailbias tailbias vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMtail tail tailbias vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Amplifier pair and load
* The resistor goes to the diode side, so a rising sense node lifts the mirror gate.
* The long pair keeps its source 0.2 V above vss with the inputs near 0.57 V.
XMsense diode sense tail vss sg13_lv_nmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMforce mirror v060 tail vss sg13_lv_nmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMload diode diode vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMout mirror diode vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Compensation on the mirror gate, 2 pF for 64 degrees at fast
XCcomp vdd mirror cap_cmim w=36.5u l=36.5u

* Start-up
* The weak pull-up lifts kick while the tail is dead, and kick pulls the mirror gate
* down until the tail bias comes up and the sense device takes kick back to vss.
XMpull kick vss vdd vdd sg13_lv_pmos w=0.5u l=20u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMstarted kick tailbias vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMkick mirror kick vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Enable
XMinvp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMinvn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMoff mirror en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMofftail tailbias enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMoffkick kick enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Wire loads
* Outputs and taps run across the macro to the pump, divider, buffer and monitor.
Cwmirror mirror vss 10f
Cwsense sense vss 5f
Cwtailbias tailbias vss 2f
Cwtail tail vss 2f
Cwdiode diode vss 2f
Cwkick kick vss 2f
Cwenb enb vss 2f
Cwiref iref vss 20f
Cwdiv ibias_div vss 20f
Cwbuf ibias_buf vss 20f
Cw035 v035 vss 30f
Cw060 v060 vss 30f
Cw085 v085 vss 30f
.ends bias
