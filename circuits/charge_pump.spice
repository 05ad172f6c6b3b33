* Charge pump
.subckt charge_pump up upb dn dnb code4 code3 code2 code1 code0 force_low force_mid force_high
+ v035 v060 v085 iref vctrl vdd vss

* Reference mirror
* A unit sinks 12.5 uA, so the 25 uA reference takes two. The cascode holds the reference drain
* near 0.2 V, where the output sinks sit.
XMRK iref vcas rm vss sg13_lv_nmos w=2u l=1u ng=1 m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMR rm iref vss vss sg13_lv_nmos w=8u l=2u ng=4 m=2 as=2.12p ad=1.52p ps=14.1u pd=9.52u
XBK vcas vcas vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XBKP vcas pbias vdd vdd sg13_lv_pmos w=6u l=0.5u ng=2 m=1 as=2.04p ad=1.14p ps=13.4u pd=6.76u

* Sinks, base 8 units and binary code groups
* W/L = 8/2 puts a unit in weak inversion, saturated above 0.15 V, with sigma(Vth) near 1 mV.
* Each group drains into its own node and steering pair, so every switch runs at the same
* current density whatever the code.
XMN8 pd8 iref vss vss sg13_lv_nmos w=8u l=2u ng=4 m=8 as=2.12p ad=1.52p ps=14.1u pd=9.52u
XMN0 pd0 gn0 vss vss sg13_lv_nmos w=8u l=2u ng=4 m=1 as=2.12p ad=1.52p ps=14.1u pd=9.52u
XMN1 pd1 gn1 vss vss sg13_lv_nmos w=8u l=2u ng=4 m=2 as=2.12p ad=1.52p ps=14.1u pd=9.52u
XMN2 pd2 gn2 vss vss sg13_lv_nmos w=8u l=2u ng=4 m=4 as=2.12p ad=1.52p ps=14.1u pd=9.52u
XMN3 pd3 gn3 vss vss sg13_lv_nmos w=8u l=2u ng=4 m=8 as=2.12p ad=1.52p ps=14.1u pd=9.52u
XMN4 pd4 gn4 vss vss sg13_lv_nmos w=8u l=2u ng=4 m=16 as=2.12p ad=1.52p ps=14.1u pd=9.52u

* Sources, same grouping
* W/L = 12 at L = 0.5 um. The gate voltage comes from the replica amplifier.
XMP8 pu8 vbp vdd vdd sg13_lv_pmos w=6u l=0.5u ng=2 m=8 as=2.04p ad=1.14p ps=13.4u pd=6.76u
XMP0 pu0 gp0 vdd vdd sg13_lv_pmos w=6u l=0.5u ng=2 m=1 as=2.04p ad=1.14p ps=13.4u pd=6.76u
XMP1 pu1 gp1 vdd vdd sg13_lv_pmos w=6u l=0.5u ng=2 m=2 as=2.04p ad=1.14p ps=13.4u pd=6.76u
XMP2 pu2 gp2 vdd vdd sg13_lv_pmos w=6u l=0.5u ng=2 m=4 as=2.04p ad=1.14p ps=13.4u pd=6.76u
XMP3 pu3 gp3 vdd vdd sg13_lv_pmos w=6u l=0.5u ng=2 m=8 as=2.04p ad=1.14p ps=13.4u pd=6.76u
XMP4 pu4 gp4 vdd vdd sg13_lv_pmos w=6u l=0.5u ng=2 m=16 as=2.04p ad=1.14p ps=13.4u pd=6.76u

* Code inverters
XCI0P codeb0 code0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XCI0N codeb0 code0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XCI1P codeb1 code1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XCI1N codeb1 code1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XCI2P codeb2 code2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XCI2N codeb2 code2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XCI3P codeb3 code3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XCI3N codeb3 code3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XCI4P codeb4 code4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XCI4N codeb4 code4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Sink gate switches
XGN0 gn0 code0 iref vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XGN0F gn0 codeb0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XGN1 gn1 code1 iref vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XGN1F gn1 codeb1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XGN2 gn2 code2 iref vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XGN2F gn2 codeb2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XGN3 gn3 code3 iref vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XGN3F gn3 codeb3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XGN4 gn4 code4 iref vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XGN4F gn4 codeb4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Source gate switches
* vbp sits near mid-rail, where a single pass device is weak, so each group is connected
* through a transmission gate.
XGP0 gp0 codeb0 vbp vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XGP0N gp0 code0 vbp vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XGP0F gp0 code0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XGP1 gp1 codeb1 vbp vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XGP1N gp1 code1 vbp vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XGP1F gp1 code1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XGP2 gp2 codeb2 vbp vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XGP2N gp2 code2 vbp vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XGP2F gp2 code2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XGP3 gp3 codeb3 vbp vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XGP3N gp3 code3 vbp vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XGP3F gp3 code3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XGP4 gp4 codeb4 vbp vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XGP4N gp4 code4 vbp vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XGP4F gp4 code4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Switch gate rails
* The steering switches work as cascodes rather than resistors. Their gates swing between
* ground and vgn (NMOS) or between vgl and vdd (PMOS), so pd and pu stay about 0.2 V from their
* supplies whatever vctrl and the dump node do, and no charge moves between those nodes and
* vctrl as the window changes. Each rail is a diode at the switches' current density over
* 0.2 V of rppd, with 6 pF of cap_cmim. The drivers draw their gate charge from the rails, so a
* rail sags until its diode current has dropped by that average, and it moves pd or pu with it.
* At 300 and 450 uA the rails settle within about two reference cycles and sag about 25 mV at
* slow. At a third of that they took five cycles, and the pump's zero in lock was 20 to 30 ps
* away from its zero after aligned cycles.
XGNP vgn pbias vdd vdd sg13_lv_pmos w=6u l=0.5u ng=2 m=24 as=2.04p ad=1.14p ps=13.4u pd=6.76u
XGND vgn vgn vgnr vss sg13_lv_nmos w=1u l=0.13u ng=1 m=24 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XGNR vgnr vss vss rppd w=3u l=7.3u b=0
XGNC vgn vss cap_cmim w=63u l=63u
XGLN vgl iref vss vss sg13_lv_nmos w=8u l=2u ng=4 m=36 as=2.12p ad=1.52p ps=14.1u pd=9.52u
XGLD vgl vgl vglr vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=36 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XGLR vdd vglr vss rppd w=6u l=9.46u b=0
XGLC vgl vss cap_cmim w=63u l=63u

* Down switch drivers
* The first inverters pull down harder than up, so dn_1 and dnb_1 cross low and the second
* stage turns the new switch on before the old one turns off. The second stages drive about
* 60 fF of switch gate in about 100 ps.
XDA1P dn_1 dn vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XDA1N dn_1 dn vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XDA2P dn_g dn_1 vgn vgn sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.1u pd=9.52u
XDA2N dn_g dn_1 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XDB1P dnb_1 dnb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XDB1N dnb_1 dnb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XDB2P dnb_g dnb_1 vgn vgn sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.1u pd=9.52u
XDB2N dnb_g dnb_1 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* Up switch drivers
* Here the first stage pulls up harder, for a high crossing into the vgl inverters.
XUA1P up_1 up vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=2 as=0.85p ad=0.475p ps=6.36u pd=3.26u
XUA1N up_1 up vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XUA2P up_g up_1 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=4 as=1.36p ad=1.14p ps=9.36u pd=7.52u
XUA2N up_g up_1 vgl vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.1u pd=9.52u
XUB1P upb_1 upb vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=2 as=0.85p ad=0.475p ps=6.36u pd=3.26u
XUB1N upb_1 upb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XUB2P upb_g upb_1 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=4 as=1.36p ad=1.14p ps=9.36u pd=7.52u
XUB2N upb_g upb_1 vgl vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.1u pd=9.52u

* Up steering, 1 um a unit
XUO8 vctrl upb_g pu8 vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=8 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XUO0 vctrl upb_g pu0 vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XUO1 vctrl upb_g pu1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XUO2 vctrl upb_g pu2 vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XUO3 vctrl upb_g pu3 vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=8 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XUO4 vctrl upb_g pu4 vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XUD8 dump up_g pu8 vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=8 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XUD0 dump up_g pu0 vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XUD1 dump up_g pu1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XUD2 dump up_g pu2 vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XUD3 dump up_g pu3 vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=8 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XUD4 dump up_g pu4 vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Down steering, 1 um a unit
XDO8 vctrl dn_g pd8 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=8 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDO0 vctrl dn_g pd0 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDO1 vctrl dn_g pd1 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDO2 vctrl dn_g pd2 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDO3 vctrl dn_g pd3 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=8 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDO4 vctrl dn_g pd4 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDD8 dump dnb_g pd8 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=8 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDD0 dump dnb_g pd0 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDD1 dump dnb_g pd1 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDD2 dump dnb_g pd2 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDD3 dump dnb_g pd3 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=8 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDD4 dump dnb_g pd4 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Replica branch
* Eight units through eight unit switches on the same rails, so the replica's pu and pd copy
* the output groups' at any code. Its mismatch to the main arrays sets most of the pump's
* share of static phase spread, hence 100 uA rather than a smaller replica.
XRP rpu vbp vdd vdd sg13_lv_pmos w=6u l=0.5u ng=2 m=8 as=2.04p ad=1.14p ps=13.4u pd=6.76u
XRU replica vgl rpu vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=8 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRD replica vgn rpm vss sg13_lv_nmos w=1u l=0.13u ng=1 m=8 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRN rpm iref vss vss sg13_lv_nmos w=8u l=2u ng=4 m=8 as=2.12p ad=1.52p ps=14.1u pd=9.52u

* Replica loop zero
* The replica node is a second integrator in the loop around vbp. The series RC makes the node
* resistive above about 8 MHz, so the loop crosses over with one pole.
XRZ replica rzc vss rppd w=0.5u l=9.5u b=0
XCZ rzc vss cap_cmim w=51u l=51u

* Replica reference
* The replica amplifier sees vctrl through a 0.5 us low-pass, so the up current follows the
* control voltage only well below the loop bandwidth. Without it the replica loop answers each
* pump pulse within a few cycles and turns the pulse ripple into mismatch current.
XRLP vctrl vslow vss rppd w=0.5u l=500u b=0
XCLP vslow vss cap_cmim w=36.5u l=36.5u

* Amplifier bias, 12.5 uA PMOS diode
XBN pbias iref vss vss sg13_lv_nmos w=8u l=2u ng=4 m=1 as=2.12p ad=1.52p ps=14.1u pd=9.52u
XBP pbias pbias vdd vdd sg13_lv_pmos w=6u l=0.5u ng=2 m=1 as=2.04p ad=1.14p ps=13.4u pd=6.76u

* Replica amplifier, replica + vslow -
* NMOS and PMOS input pairs share the output so that the input range covers 0.35 to 0.85 V.
XAR1 ran1 replica ratn vss sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XAR2 vbp vslow ratn vss sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XAR3 ratn iref vss vss sg13_lv_nmos w=8u l=2u ng=4 as=2.12p ad=1.52p ps=14.1u pd=9.52u
XAR4 ran1 ran1 vdd vdd sg13_lv_pmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XAR5 vbp ran1 vdd vdd sg13_lv_pmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XAR6 rap1 replica ratp vdd sg13_lv_pmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XAR7 vbp vslow ratp vdd sg13_lv_pmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XAR8 ratp pbias vdd vdd sg13_lv_pmos w=6u l=0.5u ng=2 as=2.04p ad=1.14p ps=13.4u pd=6.76u
XAR9 rap1 rap1 vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XAR10 vbp rap1 vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Dump amplifier, unity gain
* Twice the tail current of the replica amplifier, because it must return the dump charge
* of one-sided pulses within a reference cycle. Near the window ends only one input pair
* conducts, and its input device sits close to triode under the mirror's diode. The wide
* mirrors and pairs lower both gate voltages, which halves the dump node's offset from vctrl
* at 0.85 V (from -30 to -15 mV at slow). A switch that leaves saturation there passes that
* offset to pu as charge every cycle.
XAD1 dan1 vctrl datn vss sg13_lv_nmos w=16u l=0.5u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
XAD2 dump dump datn vss sg13_lv_nmos w=16u l=0.5u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
XAD3 datn iref vss vss sg13_lv_nmos w=8u l=2u ng=4 m=2 as=2.12p ad=1.52p ps=14.1u pd=9.52u
XAD4 dan1 dan1 vdd vdd sg13_lv_pmos w=16u l=1u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
XAD5 dump dan1 vdd vdd sg13_lv_pmos w=16u l=1u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
XAD6 dap1 vctrl datp vdd sg13_lv_pmos w=16u l=0.5u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
XAD7 dump dump datp vdd sg13_lv_pmos w=16u l=0.5u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
XAD8 datp pbias vdd vdd sg13_lv_pmos w=6u l=0.5u ng=2 m=2 as=2.04p ad=1.14p ps=13.4u pd=6.76u
XAD9 dap1 dap1 vss vss sg13_lv_nmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.1u pd=9.52u
XAD10 dump dap1 vss vss sg13_lv_nmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.1u pd=9.52u

* Dump reservoir
* Holds the dump node while the amplifier, good for 50 uA, catches up after a long one-sided pulse.
XCD dump vss cap_cmim w=26u l=26u

* Force inverters
XFI0P force_lowb force_low vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XFI0N force_lowb force_low vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XFI1P force_midb force_mid vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XFI1N force_midb force_mid vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XFI2P force_highb force_high vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XFI2N force_highb force_high vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Force gates
* The gates do not steer the pump current themselves. The detector must be held while any
* force is set, so that up and dn stay low and both currents run into the dump node.
XFL vctrl force_low v035 vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XFLP vctrl force_lowb v035 vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.1u pd=9.52u
* At mid-rail both devices of the middle gate sit near threshold with body effect (about
* 20 kohm at ss, 1.14 V and -40 C), so it is three times as wide as the end gates.
XFM vctrl force_mid v060 vss sg13_lv_nmos w=12u l=0.13u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u
XFMP vctrl force_midb v060 vdd sg13_lv_pmos w=24u l=0.13u ng=12 as=5.16p ad=4.56p ps=33.16u pd=28.56u
XFH vctrl force_high v085 vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XFHP vctrl force_highb v085 vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.1u pd=9.52u

* Wire loads
* The bias lines run along the unit arrays, about 120 um each.
Cwiref iref vss 12f
Cwvcas vcas vss 10f
Cwvbp vbp vss 12f
Cwpu8 pu8 vss 2f
Cwpd8 pd8 vss 2f
Cwpu0 pu0 vss 2f
Cwpd0 pd0 vss 2f
Cwpu1 pu1 vss 2f
Cwpd1 pd1 vss 2f
Cwpu2 pu2 vss 2f
Cwpd2 pd2 vss 2f
Cwpu3 pu3 vss 2f
Cwpd3 pd3 vss 2f
Cwpu4 pu4 vss 2f
Cwpd4 pd4 vss 2f
Cwvctrl vctrl vss 5f
Cwdump dump vss 5f
Cwpbias pbias vss 3f
Cwvgn vgn vss 10f
Cwvgl vgl vss 10f

* Switch gate lines along the 39 unit switches
Cwdn_g dn_g vss 6f
Cwdnb_g dnb_g vss 6f
Cwup_g up_g vss 6f
Cwupb_g upb_g vss 6f

* Group gate lines, longer for the larger groups
Cwgn0 gn0 vss 2f
Cwgn1 gn1 vss 2f
Cwgn2 gn2 vss 3f
Cwgn3 gn3 vss 4f
Cwgn4 gn4 vss 6f
Cwgp0 gp0 vss 2f
Cwgp1 gp1 vss 2f
Cwgp2 gp2 vss 3f
Cwgp3 gp3 vss 4f
Cwgp4 gp4 vss 6f

* Local nets
Cwrm rm vss 1f
Cwreplica replica vss 2f
Cwrpu rpu vss 1f
Cwrpm rpm vss 1f
Cwrzc rzc vss 1f
Cwratn ratn vss 1f
Cwratp ratp vss 1f
Cwran1 ran1 vss 1f
Cwvslow vslow vss 2f
Cwrap1 rap1 vss 1f
Cwdatn datn vss 1f
Cwdatp datp vss 1f
Cwdan1 dan1 vss 1f
Cwdap1 dap1 vss 1f
Cwcodeb0 codeb0 vss 1f
Cwcodeb1 codeb1 vss 1f
Cwcodeb2 codeb2 vss 1f
Cwcodeb3 codeb3 vss 1f
Cwcodeb4 codeb4 vss 1f
Cwforce_lowb force_lowb vss 1f
Cwforce_midb force_midb vss 1f
Cwforce_highb force_highb vss 1f
Cwvgnr vgnr vss 1f
Cwvglr vglr vss 1f
Cwdn_1 dn_1 vss 1f
Cwdnb_1 dnb_1 vss 1f
Cwup_1 up_1 vss 1f
Cwupb_1 upb_1 vss 1f
.ends charge_pump
