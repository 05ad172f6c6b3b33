* Tank tuning

.subckt tank_tuning outp outn vctrl band4 band3 band2 band1 band0 single_bias vdd vss

* Switched bank
* Unit of 4.1 um x 4.1 um (25 fF) and a 6 um switch: about 21 fF a side switched, a
* 0.6 % step at mid band. The switch gives Q near 18 on and leaves 3 fF off.
* Capacitor lengths are trimmed off the binary ratio to equal switched capacitance
* a unit, since wiring, cap edges and the off switch take a larger share of the small
* bits. Untrimmed, the major carry stepped 1.5 LSB and the overlap fell to 23 %.
* The bottom plates are pulled through 30 k to an inverter that runs from tap fq
* (0.63 of vdd) instead of vdd. An off plate then swings around 0.75 V and stays
* within 1.6 V of the switch gate and bulk, where a plate at vdd reached 1.87 V.

* Bit 0
XMI0 bn0 band0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPI0 bn0 band0 fq vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCB0p outp ap0 cap_cmim w=4.1u l=4.53u
XCB0n outn an0 cap_cmim w=4.1u l=4.53u
XMS0 ap0 band0 an0 vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XRB0p ap0 bn0 vss rppd w=0.5u l=58.11u b=0
XRB0n an0 bn0 vss rppd w=0.5u l=58.11u b=0

* Bit 1
XMI1 bn1 band1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPI1 bn1 band1 fq vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCB1p outp ap1 cap_cmim w=4.1u l=8.58u
XCB1n outn an1 cap_cmim w=4.1u l=8.58u
XMS1 ap1 band1 an1 vss sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
XRB1p ap1 bn1 vss rppd w=0.5u l=58.11u b=0
XRB1n an1 bn1 vss rppd w=0.5u l=58.11u b=0

* Bit 2
XMI2 bn2 band2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPI2 bn2 band2 fq vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCB2p outp ap2 cap_cmim w=4.1u l=16.61u
XCB2n outn an2 cap_cmim w=4.1u l=16.61u
XMS2 ap2 band2 an2 vss sg13_lv_nmos w=24u l=0.13u ng=8 as=5.46p ad=4.56p ps=33.64u pd=27.04u
XRB2p ap2 bn2 vss rppd w=0.5u l=58.11u b=0
XRB2n an2 bn2 vss rppd w=0.5u l=58.11u b=0

* Bit 3
XMI3 bn3 band3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPI3 bn3 band3 fq vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCB3p outp ap3 cap_cmim w=4.1u l=32.66u
XCB3n outn an3 cap_cmim w=4.1u l=32.66u
XMS3 ap3 band3 an3 vss sg13_lv_nmos w=48u l=0.13u ng=16 as=10.02p ad=9.12p ps=60.68u pd=54.08u
XRB3p ap3 bn3 vss rppd w=0.5u l=58.11u b=0
XRB3n an3 bn3 vss rppd w=0.5u l=58.11u b=0

* Bit 4
XMI4 bn4 band4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPI4 bn4 band4 fq vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCB4p outp ap4 cap_cmim w=4.1u l=64.72u
XCB4n outn an4 cap_cmim w=4.1u l=64.72u
XMS4 ap4 band4 an4 vss sg13_lv_nmos w=96u l=0.13u ng=32 as=19.14p ad=18.24p ps=114.8u pd=108.2u
XRB4p ap4 bn4 vss rppd w=0.5u l=58.11u b=0
XRB4n an4 bn4 vss rppd w=0.5u l=58.11u b=0

* Fixed ladder
* Plain rppd divider of about 10 uA for the upper segments and the bank plates.
* These taps need not follow the threshold, because the follower already does.
XRP0 vss fp vss rppd w=0.5u l=121.2u b=0
XRP1 fp fq vss rppd w=0.5u l=25u b=0
XRP2 fq fr vss rppd w=0.5u l=34.62u b=0
XRP3 fr vdd vss rppd w=0.5u l=50u b=0
XCQ fq vss cap_cmim w=10u l=10u
XCP fp vss cap_cmim w=18u l=18u
XCR fr vss cap_cmim w=18u l=18u

* Tracking ladder
* A diode-connected NMOS of the varactor length carries about 10 uA, so taps ta,
* tb and tc follow the varactor threshold over process and temperature.
XMD d d vss vss sg13_lv_nmos w=4u l=0.3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XRL0 d ta vss rppd w=0.5u l=25u b=0
XRL1 ta tb vss rppd w=0.5u l=34.62u b=0
XRL2 tb tc vss rppd w=0.5u l=46.15u b=0
XRL3 tc vdd vss rppd w=0.5u l=55.77u b=0
* A vctrl step pulls every gate along through its varactor, and the taps then took
* about 10 ns to recover through the ladder, a second slow path from vctrl to frequency.
* 0.5 pF on each tap holds it while the gate recovers through its own resistor.
XCTA ta vss cap_cmim w=18u l=18u
XCTB tb vss cap_cmim w=18u l=18u
XCTC tc vss cap_cmim w=18u l=18u

* Control follower
* The upper three segments see vctrl one NMOS Vgs lower on their channels. That
* puts their C(V) steps at about 0.65 to 1.0 V of vctrl, which no gate tap under the
* supply reaches with the channel at vctrl. The follower has the varactor length
* and sits at the varactor source voltage, so its Vgs moves with the varactor
* threshold and the steps stay in place. The sink mirrors the ladder current.
* The follower noise adds to vctrl noise, like the filter resistor.
* It runs at eight times the ladder current, because vf carries the upper channels and
* the 150 fF hold cap. At 10 uA its pole sat near 25 MHz and took 5 deg from the loop.
XMF vdd vctrl vf vss sg13_lv_nmos w=8u l=0.3u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMS vf d vss vss sg13_lv_nmos w=32u l=0.3u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
XCF vf vss cap_cmim w=10u l=10u

* Single bias select
XMIS sbn single_bias vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPIS sbn single_bias vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Varactor array
* Each side of a segment is an rfmode NMOS of 22 um x 0.3 um, coupled by 6.35 um x
* 6.35 um (60 fF), so 0.4 to 0.7 of the tank swing reaches the gate and a step
* spans about 0.5 V. Lower segments take vctrl on the channel and a tap of the
* tracking ladder, upper ones the follower output and a fixed tap. The steps are
* spread from about 0.1 to 1.0 V of vctrl. Transmission gates pass the taps, which
* run from 0.4 to 1.0 V. With single_bias set, every lower segment takes tc and
* every upper one fp, which puts all six steps near the middle of the window.
* 20 k gate resistors filter the ladder noise above about 70 MHz.

* Segment 1
XNT1 ta sbn b1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPT1 ta single_bias b1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNM1 tc single_bias b1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPM1 tc sbn b1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRG1p b1 gp1 vss rppd w=0.5u l=38.65u b=0
XRG1n b1 gn1 vss rppd w=0.5u l=38.65u b=0
XCC1p outp gp1 cap_cmim w=6.35u l=6.35u
XCC1n outn gn1 cap_cmim w=6.35u l=6.35u
XMV1p vctrl gp1 vctrl vss sg13_lv_nmos w=22u l=0.3u ng=4 as=5.83p ad=4.18p ps=35.12u pd=23.52u rfmode=1
XMV1n vctrl gn1 vctrl vss sg13_lv_nmos w=22u l=0.3u ng=4 as=5.83p ad=4.18p ps=35.12u pd=23.52u rfmode=1

* Segment 2
XNT2 tb sbn b2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPT2 tb single_bias b2 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNM2 tc single_bias b2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPM2 tc sbn b2 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRG2p b2 gp2 vss rppd w=0.5u l=38.65u b=0
XRG2n b2 gn2 vss rppd w=0.5u l=38.65u b=0
XCC2p outp gp2 cap_cmim w=6.35u l=6.35u
XCC2n outn gn2 cap_cmim w=6.35u l=6.35u
XMV2p vctrl gp2 vctrl vss sg13_lv_nmos w=22u l=0.3u ng=4 as=5.83p ad=4.18p ps=35.12u pd=23.52u rfmode=1
XMV2n vctrl gn2 vctrl vss sg13_lv_nmos w=22u l=0.3u ng=4 as=5.83p ad=4.18p ps=35.12u pd=23.52u rfmode=1

* Segment 3
XRG3p tc gp3 vss rppd w=0.5u l=38.65u b=0
XRG3n tc gn3 vss rppd w=0.5u l=38.65u b=0
XCC3p outp gp3 cap_cmim w=6.35u l=6.35u
XCC3n outn gn3 cap_cmim w=6.35u l=6.35u
XMV3p vctrl gp3 vctrl vss sg13_lv_nmos w=22u l=0.3u ng=4 as=5.83p ad=4.18p ps=35.12u pd=23.52u rfmode=1
XMV3n vctrl gn3 vctrl vss sg13_lv_nmos w=22u l=0.3u ng=4 as=5.83p ad=4.18p ps=35.12u pd=23.52u rfmode=1

* Segment 4
XRG4p fp gp4 vss rppd w=0.5u l=38.65u b=0
XRG4n fp gn4 vss rppd w=0.5u l=38.65u b=0
XCC4p outp gp4 cap_cmim w=6.35u l=6.35u
XCC4n outn gn4 cap_cmim w=6.35u l=6.35u
XMV4p vf gp4 vf vss sg13_lv_nmos w=22u l=0.3u ng=4 as=5.83p ad=4.18p ps=35.12u pd=23.52u rfmode=1
XMV4n vf gn4 vf vss sg13_lv_nmos w=22u l=0.3u ng=4 as=5.83p ad=4.18p ps=35.12u pd=23.52u rfmode=1

* Segment 5
XNT5 fq sbn b5 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPT5 fq single_bias b5 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNM5 fp single_bias b5 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPM5 fp sbn b5 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRG5p b5 gp5 vss rppd w=0.5u l=38.65u b=0
XRG5n b5 gn5 vss rppd w=0.5u l=38.65u b=0
XCC5p outp gp5 cap_cmim w=6.35u l=6.35u
XCC5n outn gn5 cap_cmim w=6.35u l=6.35u
XMV5p vf gp5 vf vss sg13_lv_nmos w=22u l=0.3u ng=4 as=5.83p ad=4.18p ps=35.12u pd=23.52u rfmode=1
XMV5n vf gn5 vf vss sg13_lv_nmos w=22u l=0.3u ng=4 as=5.83p ad=4.18p ps=35.12u pd=23.52u rfmode=1

* Segment 6
XNT6 fr sbn b6 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPT6 fr single_bias b6 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNM6 fp single_bias b6 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPM6 fp sbn b6 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRG6p b6 gp6 vss rppd w=0.5u l=38.65u b=0
XRG6n b6 gn6 vss rppd w=0.5u l=38.65u b=0
XCC6p outp gp6 cap_cmim w=6.35u l=6.35u
XCC6n outn gn6 cap_cmim w=6.35u l=6.35u
XMV6p vf gp6 vf vss sg13_lv_nmos w=22u l=0.3u ng=4 as=5.83p ad=4.18p ps=35.12u pd=23.52u rfmode=1
XMV6n vf gn6 vf vss sg13_lv_nmos w=22u l=0.3u ng=4 as=5.83p ad=4.18p ps=35.12u pd=23.52u rfmode=1

.ends tank_tuning
