* Tank tuning

.subckt tank_tuning outp outn vctrl band4 band3 band2 band1 band0 single_bias vdd vss

* Tank wiring, about 200 um of wide top metal a side across pair, bank and array
Cwp outp vss 25f
Cwn outn vss 25f

* Switched bank
* Unit of 4.1 um x 4.1 um (25 fF) and a 6 um switch: about 21 fF a side switched, a
* 0.6 % step at mid band. The switch gives Q near 18 on and leaves 3 fF off. The
* bottom plates are pulled to the inverted bit through 30 k, so an off switch sees
* its junctions reverse biased by vdd and an on switch a full gate drive.
* Capacitor lengths are trimmed off the binary ratio to equal switched capacitance
* a unit, since wiring, cap edges and the off switch take a larger share of the small
* bits. Untrimmed, the major carry stepped 1.5 LSB and the overlap fell to 23 %.

* Bit 0
XMI0 bn0 band0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPI0 bn0 band0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCB0p outp ap0 cap_cmim w=4.1u l=4.53u
XCB0n outn an0 cap_cmim w=4.1u l=4.53u
XMS0 ap0 band0 an0 vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XRB0p ap0 bn0 vss rppd w=0.5u l=58.11u b=0
XRB0n an0 bn0 vss rppd w=0.5u l=58.11u b=0
Cwb0p ap0 vss 3f
Cwb0n an0 vss 3f

* Bit 1
XMI1 bn1 band1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPI1 bn1 band1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCB1p outp ap1 cap_cmim w=4.1u l=8.58u
XCB1n outn an1 cap_cmim w=4.1u l=8.58u
XMS1 ap1 band1 an1 vss sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
XRB1p ap1 bn1 vss rppd w=0.5u l=58.11u b=0
XRB1n an1 bn1 vss rppd w=0.5u l=58.11u b=0
Cwb1p ap1 vss 4f
Cwb1n an1 vss 4f

* Bit 2
XMI2 bn2 band2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPI2 bn2 band2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCB2p outp ap2 cap_cmim w=4.1u l=16.61u
XCB2n outn an2 cap_cmim w=4.1u l=16.61u
XMS2 ap2 band2 an2 vss sg13_lv_nmos w=24u l=0.13u ng=8 as=5.46p ad=4.56p ps=33.64u pd=27.04u
XRB2p ap2 bn2 vss rppd w=0.5u l=58.11u b=0
XRB2n an2 bn2 vss rppd w=0.5u l=58.11u b=0
Cwb2p ap2 vss 6f
Cwb2n an2 vss 6f

* Bit 3
XMI3 bn3 band3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPI3 bn3 band3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCB3p outp ap3 cap_cmim w=4.1u l=32.66u
XCB3n outn an3 cap_cmim w=4.1u l=32.66u
XMS3 ap3 band3 an3 vss sg13_lv_nmos w=48u l=0.13u ng=16 as=10.02p ad=9.12p ps=60.68u pd=54.08u
XRB3p ap3 bn3 vss rppd w=0.5u l=58.11u b=0
XRB3n an3 bn3 vss rppd w=0.5u l=58.11u b=0
Cwb3p ap3 vss 10f
Cwb3n an3 vss 10f

* Bit 4
XMI4 bn4 band4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPI4 bn4 band4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCB4p outp ap4 cap_cmim w=4.1u l=64.72u
XCB4n outn an4 cap_cmim w=4.1u l=64.72u
XMS4 ap4 band4 an4 vss sg13_lv_nmos w=96u l=0.13u ng=32 as=19.14p ad=18.24p ps=114.8u pd=108.2u
XRB4p ap4 bn4 vss rppd w=0.5u l=58.11u b=0
XRB4n an4 bn4 vss rppd w=0.5u l=58.11u b=0
Cwb4p ap4 vss 18f
Cwb4n an4 vss 18f

* Bias ladder foot
* Two diode-connected varactor-length NMOS carry the ladder, so the taps follow the
* varactor threshold over process and temperature and move with the supply by only
* 0 to 0.5 of its change. On a plain ladder from vss the taps fell with the supply at
* the slow corners, and the gain at 0.85 V dropped to 0.6 of its peak in the lowest band.
XMD1 d1 d1 vss vss sg13_lv_nmos w=3u l=0.3u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMD2 t1 t1 d1 vss sg13_lv_nmos w=3u l=0.3u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* Bias ladder
* 6 k from the foot to vdd, about 36 uA, with taps at 0.1 steps of the span.
* Taps sit near 0.99 to 1.09 V at typ.
XRL0 t1 t2 vss rppd w=1u l=2.051u b=0
XRL1 t2 t3 vss rppd w=1u l=2.051u b=0
XRL2 t3 tm vss rppd w=1u l=0.8899u b=0
XRL3 tm t4 vss rppd w=1u l=0.8899u b=0
XRL4 t4 t5 vss rppd w=1u l=2.051u b=0
XRL5 t5 t6 vss rppd w=1u l=2.051u b=0
XRL6 t6 vdd vss rppd w=1u l=11.34u b=0

* Single bias select
XMIS sbn single_bias vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPIS sbn single_bias vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Varactor array
* Each side of a segment is an rfmode NMOS of 4 um x 0.3 um with source and drain at
* vctrl, coupled to the tank by 14 um x 14 um (294 fF). The large coupling cap puts
* about 0.95 of the tank swing on the gate, so each segment's large-signal C(V) spans
* about 0.9 V of vctrl and the highest segment still tunes at 0.85 V at the slow
* corners. Six segments give about 150 MHz/V at mid band. 20 k gate resistors cost
* about 3 % of tank Q and filter the ladder noise above 27 MHz.
* The gate swings to about 1.7 V (1.8 V at fast) against a channel at 0.35 V, above
* the 1.2 V rating of the thin oxide. That stress is not yet resolved.

* Segment 1
XMT1 b1 single_bias t1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMM1 b1 sbn tm vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRG1p b1 gp1 vss rppd w=0.5u l=38.65u b=0
XRG1n b1 gn1 vss rppd w=0.5u l=38.65u b=0
XCC1p outp gp1 cap_cmim w=14u l=14u
XCC1n outn gn1 cap_cmim w=14u l=14u
XMV1p vctrl gp1 vctrl vss sg13_lv_nmos w=4u l=0.3u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u rfmode=1
XMV1n vctrl gn1 vctrl vss sg13_lv_nmos w=4u l=0.3u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u rfmode=1
Cwg1p gp1 vss 4f
Cwg1n gn1 vss 4f
Cws1 b1 vss 2f

* Segment 2
XMT2 b2 single_bias t2 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMM2 b2 sbn tm vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRG2p b2 gp2 vss rppd w=0.5u l=38.65u b=0
XRG2n b2 gn2 vss rppd w=0.5u l=38.65u b=0
XCC2p outp gp2 cap_cmim w=14u l=14u
XCC2n outn gn2 cap_cmim w=14u l=14u
XMV2p vctrl gp2 vctrl vss sg13_lv_nmos w=4u l=0.3u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u rfmode=1
XMV2n vctrl gn2 vctrl vss sg13_lv_nmos w=4u l=0.3u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u rfmode=1
Cwg2p gp2 vss 4f
Cwg2n gn2 vss 4f
Cws2 b2 vss 2f

* Segment 3
XMT3 b3 single_bias t3 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMM3 b3 sbn tm vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRG3p b3 gp3 vss rppd w=0.5u l=38.65u b=0
XRG3n b3 gn3 vss rppd w=0.5u l=38.65u b=0
XCC3p outp gp3 cap_cmim w=14u l=14u
XCC3n outn gn3 cap_cmim w=14u l=14u
XMV3p vctrl gp3 vctrl vss sg13_lv_nmos w=4u l=0.3u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u rfmode=1
XMV3n vctrl gn3 vctrl vss sg13_lv_nmos w=4u l=0.3u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u rfmode=1
Cwg3p gp3 vss 4f
Cwg3n gn3 vss 4f
Cws3 b3 vss 2f

* Segment 4
XMT4 b4 single_bias t4 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMM4 b4 sbn tm vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRG4p b4 gp4 vss rppd w=0.5u l=38.65u b=0
XRG4n b4 gn4 vss rppd w=0.5u l=38.65u b=0
XCC4p outp gp4 cap_cmim w=14u l=14u
XCC4n outn gn4 cap_cmim w=14u l=14u
XMV4p vctrl gp4 vctrl vss sg13_lv_nmos w=4u l=0.3u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u rfmode=1
XMV4n vctrl gn4 vctrl vss sg13_lv_nmos w=4u l=0.3u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u rfmode=1
Cwg4p gp4 vss 4f
Cwg4n gn4 vss 4f
Cws4 b4 vss 2f

* Segment 5
XMT5 b5 single_bias t5 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMM5 b5 sbn tm vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRG5p b5 gp5 vss rppd w=0.5u l=38.65u b=0
XRG5n b5 gn5 vss rppd w=0.5u l=38.65u b=0
XCC5p outp gp5 cap_cmim w=14u l=14u
XCC5n outn gn5 cap_cmim w=14u l=14u
XMV5p vctrl gp5 vctrl vss sg13_lv_nmos w=4u l=0.3u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u rfmode=1
XMV5n vctrl gn5 vctrl vss sg13_lv_nmos w=4u l=0.3u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u rfmode=1
Cwg5p gp5 vss 4f
Cwg5n gn5 vss 4f
Cws5 b5 vss 2f

* Segment 6
XMT6 b6 single_bias t6 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMM6 b6 sbn tm vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRG6p b6 gp6 vss rppd w=0.5u l=38.65u b=0
XRG6n b6 gn6 vss rppd w=0.5u l=38.65u b=0
XCC6p outp gp6 cap_cmim w=14u l=14u
XCC6n outn gn6 cap_cmim w=14u l=14u
XMV6p vctrl gp6 vctrl vss sg13_lv_nmos w=4u l=0.3u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u rfmode=1
XMV6n vctrl gn6 vctrl vss sg13_lv_nmos w=4u l=0.3u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u rfmode=1
Cwg6p gp6 vss 4f
Cwg6n gn6 vss 4f
Cws6 b6 vss 2f

* Control line into the array
Cwv vctrl vss 20f

.ends tank_tuning
