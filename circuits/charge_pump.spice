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
* W/L = 8/2 at 12.5 uA gives gm/Id near 12.5 /V at typ, saturated above 0.16 V (0.21 V at slow),
* with sigma(Vth) near 1 mV.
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

* First stages
* The dn first inverters pull down harder than up, so dn_1 and dnb_1 cross low and the second
* stages turn the new switch on before the old one turns off. The up first inverters pull up
* harder, for a high crossing into the vgl stages. They are four times the first drawing's
* (0.5 and 1.5 um), because each drives the gated stages' 38 um of gate, about 70 slices of
* 0.15 to 0.4 um, and a faster edge there shrinks every slice's threshold spread in time.
* The upb first inverter's pull-down, which ends the up pulse at the vctrl switches, is 2.8 um
* against the up one's 2 um. With both at 2 um the up pulse outlasted the dn pulse by 8 ps at typ
* and 12 ps at slow, a gate-delay skew that put the pump's zeros at -5 to -11 ps at typ and -13
* to -22 ps at slow; 2.8 um ends it about 15 ps sooner at slow and keeps the zeros within 6 ps.
XDA1P dn_1 dn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
XDA1N dn_1 dn vss vss sg13_lv_nmos w=6u l=0.13u ng=4 as=1.59p ad=1.14p ps=11.12u pd=7.52u
XDB1P dnb_1 dnb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
XDB1N dnb_1 dnb vss vss sg13_lv_nmos w=6u l=0.13u ng=4 as=1.59p ad=1.14p ps=11.12u pd=7.52u
XUA1P up_1 up vdd vdd sg13_lv_pmos w=10u l=0.13u ng=8 as=2.275p ad=1.9p ps=16.14u pd=13.04u
XUA1N up_1 up vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
XUB1P upb_1 upb vdd vdd sg13_lv_pmos w=10u l=0.13u ng=8 as=2.275p ad=1.9p ps=16.14u pd=13.04u
XUB1N upb_1 upb vss vss sg13_lv_nmos w=2.8u l=0.13u ng=2 as=0.952p ad=0.532p ps=6.96u pd=3.56u

* Gated second stages
* Each group has its own second stage, a NOR on vgn or a NAND on vgl, whose code input holds
* the group's switches off while the code leaves it out. Idle switches that toggled moved
* C x (vctrl - dump) through their floating pu and pd every cycle. A copy with the inverse code
* input drives dummy switch gates, so the rails carry the same gate charge at every code. The
* base group's code inputs are tied on, and it keeps the same stack so that its edges match.
* A unit's slice on vgn is 0.4 um in the stacked signal device and 2 um in the static one,
* because the pull-up has only vgn of gate drive. At 0.25 um the NMOS switches turned on 80 ps
* after the PMOS ones at slow. A unit's slice on vgl is 0.25 um and 1 um.

* dn switch drivers
XDAS8 dn_s8 vss vgn vgn sg13_lv_pmos w=16u l=0.13u ng=8 as=5.44p ad=5.44p ps=37.44u pd=37.44u
XDAP8 dn_g8 dn_1 dn_s8 vgn sg13_lv_pmos w=3.2u l=0.13u ng=8 as=1.088p ad=1.088p ps=11.84u pd=11.84u
XDAN8 dn_g8 dn_1 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=8 as=0.408p ad=0.408p ps=7.84u pd=7.84u
XDAH8 dn_g8 vss vss vss sg13_lv_nmos w=1.2u l=0.13u ng=8 as=0.408p ad=0.408p ps=7.84u pd=7.84u
XDAS0 dn_s0 codeb0 vgn vgn sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XDAP0 dn_g0 dn_1 dn_s0 vgn sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XDAN0 dn_g0 dn_1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XDAH0 dn_g0 codeb0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XDAS0D dn_s0d code0 vgn vgn sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XDAP0D dn_x0 dn_1 dn_s0d vgn sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XDAN0D dn_x0 dn_1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XDAH0D dn_x0 code0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XDAS1 dn_s1 codeb1 vgn vgn sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u
XDAP1 dn_g1 dn_1 dn_s1 vgn sg13_lv_pmos w=0.8u l=0.13u ng=2 as=0.272p ad=0.272p ps=2.96u pd=2.96u
XDAN1 dn_g1 dn_1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=2 as=0.102p ad=0.102p ps=1.96u pd=1.96u
XDAH1 dn_g1 codeb1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=2 as=0.102p ad=0.102p ps=1.96u pd=1.96u
XDAS1D dn_s1d code1 vgn vgn sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u
XDAP1D dn_x1 dn_1 dn_s1d vgn sg13_lv_pmos w=0.8u l=0.13u ng=2 as=0.272p ad=0.272p ps=2.96u pd=2.96u
XDAN1D dn_x1 dn_1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=2 as=0.102p ad=0.102p ps=1.96u pd=1.96u
XDAH1D dn_x1 code1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=2 as=0.102p ad=0.102p ps=1.96u pd=1.96u
XDAS2 dn_s2 codeb2 vgn vgn sg13_lv_pmos w=8u l=0.13u ng=4 as=2.72p ad=2.72p ps=18.72u pd=18.72u
XDAP2 dn_g2 dn_1 dn_s2 vgn sg13_lv_pmos w=1.6u l=0.13u ng=4 as=0.544p ad=0.544p ps=5.92u pd=5.92u
XDAN2 dn_g2 dn_1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=4 as=0.204p ad=0.204p ps=3.92u pd=3.92u
XDAH2 dn_g2 codeb2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=4 as=0.204p ad=0.204p ps=3.92u pd=3.92u
XDAS2D dn_s2d code2 vgn vgn sg13_lv_pmos w=8u l=0.13u ng=4 as=2.72p ad=2.72p ps=18.72u pd=18.72u
XDAP2D dn_x2 dn_1 dn_s2d vgn sg13_lv_pmos w=1.6u l=0.13u ng=4 as=0.544p ad=0.544p ps=5.92u pd=5.92u
XDAN2D dn_x2 dn_1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=4 as=0.204p ad=0.204p ps=3.92u pd=3.92u
XDAH2D dn_x2 code2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=4 as=0.204p ad=0.204p ps=3.92u pd=3.92u
XDAS3 dn_s3 codeb3 vgn vgn sg13_lv_pmos w=16u l=0.13u ng=8 as=5.44p ad=5.44p ps=37.44u pd=37.44u
XDAP3 dn_g3 dn_1 dn_s3 vgn sg13_lv_pmos w=3.2u l=0.13u ng=8 as=1.088p ad=1.088p ps=11.84u pd=11.84u
XDAN3 dn_g3 dn_1 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=8 as=0.408p ad=0.408p ps=7.84u pd=7.84u
XDAH3 dn_g3 codeb3 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=8 as=0.408p ad=0.408p ps=7.84u pd=7.84u
XDAS3D dn_s3d code3 vgn vgn sg13_lv_pmos w=16u l=0.13u ng=8 as=5.44p ad=5.44p ps=37.44u pd=37.44u
XDAP3D dn_x3 dn_1 dn_s3d vgn sg13_lv_pmos w=3.2u l=0.13u ng=8 as=1.088p ad=1.088p ps=11.84u pd=11.84u
XDAN3D dn_x3 dn_1 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=8 as=0.408p ad=0.408p ps=7.84u pd=7.84u
XDAH3D dn_x3 code3 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=8 as=0.408p ad=0.408p ps=7.84u pd=7.84u
XDAS4 dn_s4 codeb4 vgn vgn sg13_lv_pmos w=32u l=0.13u ng=16 as=10.88p ad=10.88p ps=74.88u pd=74.88u
XDAP4 dn_g4 dn_1 dn_s4 vgn sg13_lv_pmos w=6.4u l=0.13u ng=16 as=2.176p ad=2.176p ps=23.68u pd=23.68u
XDAN4 dn_g4 dn_1 vss vss sg13_lv_nmos w=2.4u l=0.13u ng=16 as=0.816p ad=0.816p ps=15.68u pd=15.68u
XDAH4 dn_g4 codeb4 vss vss sg13_lv_nmos w=2.4u l=0.13u ng=16 as=0.816p ad=0.816p ps=15.68u pd=15.68u
XDAS4D dn_s4d code4 vgn vgn sg13_lv_pmos w=32u l=0.13u ng=16 as=10.88p ad=10.88p ps=74.88u pd=74.88u
XDAP4D dn_x4 dn_1 dn_s4d vgn sg13_lv_pmos w=6.4u l=0.13u ng=16 as=2.176p ad=2.176p ps=23.68u pd=23.68u
XDAN4D dn_x4 dn_1 vss vss sg13_lv_nmos w=2.4u l=0.13u ng=16 as=0.816p ad=0.816p ps=15.68u pd=15.68u
XDAH4D dn_x4 code4 vss vss sg13_lv_nmos w=2.4u l=0.13u ng=16 as=0.816p ad=0.816p ps=15.68u pd=15.68u

* dnb switch drivers
XDBS8 dnb_s8 vss vgn vgn sg13_lv_pmos w=16u l=0.13u ng=8 as=5.44p ad=5.44p ps=37.44u pd=37.44u
XDBP8 dnb_g8 dnb_1 dnb_s8 vgn sg13_lv_pmos w=3.2u l=0.13u ng=8 as=1.088p ad=1.088p ps=11.84u pd=11.84u
XDBN8 dnb_g8 dnb_1 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=8 as=0.408p ad=0.408p ps=7.84u pd=7.84u
XDBH8 dnb_g8 vss vss vss sg13_lv_nmos w=1.2u l=0.13u ng=8 as=0.408p ad=0.408p ps=7.84u pd=7.84u
XDBS0 dnb_s0 codeb0 vgn vgn sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XDBP0 dnb_g0 dnb_1 dnb_s0 vgn sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XDBN0 dnb_g0 dnb_1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XDBH0 dnb_g0 codeb0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XDBS0D dnb_s0d code0 vgn vgn sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XDBP0D dnb_x0 dnb_1 dnb_s0d vgn sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XDBN0D dnb_x0 dnb_1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XDBH0D dnb_x0 code0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XDBS1 dnb_s1 codeb1 vgn vgn sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u
XDBP1 dnb_g1 dnb_1 dnb_s1 vgn sg13_lv_pmos w=0.8u l=0.13u ng=2 as=0.272p ad=0.272p ps=2.96u pd=2.96u
XDBN1 dnb_g1 dnb_1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=2 as=0.102p ad=0.102p ps=1.96u pd=1.96u
XDBH1 dnb_g1 codeb1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=2 as=0.102p ad=0.102p ps=1.96u pd=1.96u
XDBS1D dnb_s1d code1 vgn vgn sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u
XDBP1D dnb_x1 dnb_1 dnb_s1d vgn sg13_lv_pmos w=0.8u l=0.13u ng=2 as=0.272p ad=0.272p ps=2.96u pd=2.96u
XDBN1D dnb_x1 dnb_1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=2 as=0.102p ad=0.102p ps=1.96u pd=1.96u
XDBH1D dnb_x1 code1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=2 as=0.102p ad=0.102p ps=1.96u pd=1.96u
XDBS2 dnb_s2 codeb2 vgn vgn sg13_lv_pmos w=8u l=0.13u ng=4 as=2.72p ad=2.72p ps=18.72u pd=18.72u
XDBP2 dnb_g2 dnb_1 dnb_s2 vgn sg13_lv_pmos w=1.6u l=0.13u ng=4 as=0.544p ad=0.544p ps=5.92u pd=5.92u
XDBN2 dnb_g2 dnb_1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=4 as=0.204p ad=0.204p ps=3.92u pd=3.92u
XDBH2 dnb_g2 codeb2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=4 as=0.204p ad=0.204p ps=3.92u pd=3.92u
XDBS2D dnb_s2d code2 vgn vgn sg13_lv_pmos w=8u l=0.13u ng=4 as=2.72p ad=2.72p ps=18.72u pd=18.72u
XDBP2D dnb_x2 dnb_1 dnb_s2d vgn sg13_lv_pmos w=1.6u l=0.13u ng=4 as=0.544p ad=0.544p ps=5.92u pd=5.92u
XDBN2D dnb_x2 dnb_1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=4 as=0.204p ad=0.204p ps=3.92u pd=3.92u
XDBH2D dnb_x2 code2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=4 as=0.204p ad=0.204p ps=3.92u pd=3.92u
XDBS3 dnb_s3 codeb3 vgn vgn sg13_lv_pmos w=16u l=0.13u ng=8 as=5.44p ad=5.44p ps=37.44u pd=37.44u
XDBP3 dnb_g3 dnb_1 dnb_s3 vgn sg13_lv_pmos w=3.2u l=0.13u ng=8 as=1.088p ad=1.088p ps=11.84u pd=11.84u
XDBN3 dnb_g3 dnb_1 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=8 as=0.408p ad=0.408p ps=7.84u pd=7.84u
XDBH3 dnb_g3 codeb3 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=8 as=0.408p ad=0.408p ps=7.84u pd=7.84u
XDBS3D dnb_s3d code3 vgn vgn sg13_lv_pmos w=16u l=0.13u ng=8 as=5.44p ad=5.44p ps=37.44u pd=37.44u
XDBP3D dnb_x3 dnb_1 dnb_s3d vgn sg13_lv_pmos w=3.2u l=0.13u ng=8 as=1.088p ad=1.088p ps=11.84u pd=11.84u
XDBN3D dnb_x3 dnb_1 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=8 as=0.408p ad=0.408p ps=7.84u pd=7.84u
XDBH3D dnb_x3 code3 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=8 as=0.408p ad=0.408p ps=7.84u pd=7.84u
XDBS4 dnb_s4 codeb4 vgn vgn sg13_lv_pmos w=32u l=0.13u ng=16 as=10.88p ad=10.88p ps=74.88u pd=74.88u
XDBP4 dnb_g4 dnb_1 dnb_s4 vgn sg13_lv_pmos w=6.4u l=0.13u ng=16 as=2.176p ad=2.176p ps=23.68u pd=23.68u
XDBN4 dnb_g4 dnb_1 vss vss sg13_lv_nmos w=2.4u l=0.13u ng=16 as=0.816p ad=0.816p ps=15.68u pd=15.68u
XDBH4 dnb_g4 codeb4 vss vss sg13_lv_nmos w=2.4u l=0.13u ng=16 as=0.816p ad=0.816p ps=15.68u pd=15.68u
XDBS4D dnb_s4d code4 vgn vgn sg13_lv_pmos w=32u l=0.13u ng=16 as=10.88p ad=10.88p ps=74.88u pd=74.88u
XDBP4D dnb_x4 dnb_1 dnb_s4d vgn sg13_lv_pmos w=6.4u l=0.13u ng=16 as=2.176p ad=2.176p ps=23.68u pd=23.68u
XDBN4D dnb_x4 dnb_1 vss vss sg13_lv_nmos w=2.4u l=0.13u ng=16 as=0.816p ad=0.816p ps=15.68u pd=15.68u
XDBH4D dnb_x4 code4 vss vss sg13_lv_nmos w=2.4u l=0.13u ng=16 as=0.816p ad=0.816p ps=15.68u pd=15.68u

* up switch drivers
XUAP8 up_g8 up_1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=8 as=0.408p ad=0.408p ps=7.84u pd=7.84u
XUAH8 up_g8 vdd vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=8 as=0.408p ad=0.408p ps=7.84u pd=7.84u
XUAN8 up_g8 up_1 up_s8 vss sg13_lv_nmos w=2u l=0.13u ng=8 as=0.68p ad=0.68p ps=9.44u pd=9.44u
XUAS8 up_s8 vdd vgl vss sg13_lv_nmos w=8u l=0.13u ng=8 as=2.72p ad=2.72p ps=21.44u pd=21.44u
XUAP0 up_g0 up_1 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XUAH0 up_g0 code0 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XUAN0 up_g0 up_1 up_s0 vss sg13_lv_nmos w=0.25u l=0.13u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
XUAS0 up_s0 code0 vgl vss sg13_lv_nmos w=1.0u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XUAP0D up_x0 up_1 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XUAH0D up_x0 codeb0 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XUAN0D up_x0 up_1 up_s0d vss sg13_lv_nmos w=0.25u l=0.13u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
XUAS0D up_s0d codeb0 vgl vss sg13_lv_nmos w=1.0u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XUAP1 up_g1 up_1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=2 as=0.102p ad=0.102p ps=1.96u pd=1.96u
XUAH1 up_g1 code1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=2 as=0.102p ad=0.102p ps=1.96u pd=1.96u
XUAN1 up_g1 up_1 up_s1 vss sg13_lv_nmos w=0.5u l=0.13u ng=2 as=0.17p ad=0.17p ps=2.36u pd=2.36u
XUAS1 up_s1 code1 vgl vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u
XUAP1D up_x1 up_1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=2 as=0.102p ad=0.102p ps=1.96u pd=1.96u
XUAH1D up_x1 codeb1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=2 as=0.102p ad=0.102p ps=1.96u pd=1.96u
XUAN1D up_x1 up_1 up_s1d vss sg13_lv_nmos w=0.5u l=0.13u ng=2 as=0.17p ad=0.17p ps=2.36u pd=2.36u
XUAS1D up_s1d codeb1 vgl vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u
XUAP2 up_g2 up_1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=4 as=0.204p ad=0.204p ps=3.92u pd=3.92u
XUAH2 up_g2 code2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=4 as=0.204p ad=0.204p ps=3.92u pd=3.92u
XUAN2 up_g2 up_1 up_s2 vss sg13_lv_nmos w=1u l=0.13u ng=4 as=0.34p ad=0.34p ps=4.72u pd=4.72u
XUAS2 up_s2 code2 vgl vss sg13_lv_nmos w=4u l=0.13u ng=4 as=1.36p ad=1.36p ps=10.72u pd=10.72u
XUAP2D up_x2 up_1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=4 as=0.204p ad=0.204p ps=3.92u pd=3.92u
XUAH2D up_x2 codeb2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=4 as=0.204p ad=0.204p ps=3.92u pd=3.92u
XUAN2D up_x2 up_1 up_s2d vss sg13_lv_nmos w=1u l=0.13u ng=4 as=0.34p ad=0.34p ps=4.72u pd=4.72u
XUAS2D up_s2d codeb2 vgl vss sg13_lv_nmos w=4u l=0.13u ng=4 as=1.36p ad=1.36p ps=10.72u pd=10.72u
XUAP3 up_g3 up_1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=8 as=0.408p ad=0.408p ps=7.84u pd=7.84u
XUAH3 up_g3 code3 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=8 as=0.408p ad=0.408p ps=7.84u pd=7.84u
XUAN3 up_g3 up_1 up_s3 vss sg13_lv_nmos w=2u l=0.13u ng=8 as=0.68p ad=0.68p ps=9.44u pd=9.44u
XUAS3 up_s3 code3 vgl vss sg13_lv_nmos w=8u l=0.13u ng=8 as=2.72p ad=2.72p ps=21.44u pd=21.44u
XUAP3D up_x3 up_1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=8 as=0.408p ad=0.408p ps=7.84u pd=7.84u
XUAH3D up_x3 codeb3 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=8 as=0.408p ad=0.408p ps=7.84u pd=7.84u
XUAN3D up_x3 up_1 up_s3d vss sg13_lv_nmos w=2u l=0.13u ng=8 as=0.68p ad=0.68p ps=9.44u pd=9.44u
XUAS3D up_s3d codeb3 vgl vss sg13_lv_nmos w=8u l=0.13u ng=8 as=2.72p ad=2.72p ps=21.44u pd=21.44u
XUAP4 up_g4 up_1 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=16 as=0.816p ad=0.816p ps=15.68u pd=15.68u
XUAH4 up_g4 code4 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=16 as=0.816p ad=0.816p ps=15.68u pd=15.68u
XUAN4 up_g4 up_1 up_s4 vss sg13_lv_nmos w=4u l=0.13u ng=16 as=1.36p ad=1.36p ps=18.88u pd=18.88u
XUAS4 up_s4 code4 vgl vss sg13_lv_nmos w=16u l=0.13u ng=16 as=5.44p ad=5.44p ps=42.88u pd=42.88u
XUAP4D up_x4 up_1 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=16 as=0.816p ad=0.816p ps=15.68u pd=15.68u
XUAH4D up_x4 codeb4 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=16 as=0.816p ad=0.816p ps=15.68u pd=15.68u
XUAN4D up_x4 up_1 up_s4d vss sg13_lv_nmos w=4u l=0.13u ng=16 as=1.36p ad=1.36p ps=18.88u pd=18.88u
XUAS4D up_s4d codeb4 vgl vss sg13_lv_nmos w=16u l=0.13u ng=16 as=5.44p ad=5.44p ps=42.88u pd=42.88u

* upb switch drivers
XUBP8 upb_g8 upb_1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=8 as=0.408p ad=0.408p ps=7.84u pd=7.84u
XUBH8 upb_g8 vdd vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=8 as=0.408p ad=0.408p ps=7.84u pd=7.84u
XUBN8 upb_g8 upb_1 upb_s8 vss sg13_lv_nmos w=2u l=0.13u ng=8 as=0.68p ad=0.68p ps=9.44u pd=9.44u
XUBS8 upb_s8 vdd vgl vss sg13_lv_nmos w=8u l=0.13u ng=8 as=2.72p ad=2.72p ps=21.44u pd=21.44u
XUBP0 upb_g0 upb_1 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XUBH0 upb_g0 code0 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XUBN0 upb_g0 upb_1 upb_s0 vss sg13_lv_nmos w=0.25u l=0.13u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
XUBS0 upb_s0 code0 vgl vss sg13_lv_nmos w=1.0u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XUBP0D upb_x0 upb_1 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XUBH0D upb_x0 codeb0 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XUBN0D upb_x0 upb_1 upb_s0d vss sg13_lv_nmos w=0.25u l=0.13u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
XUBS0D upb_s0d codeb0 vgl vss sg13_lv_nmos w=1.0u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XUBP1 upb_g1 upb_1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=2 as=0.102p ad=0.102p ps=1.96u pd=1.96u
XUBH1 upb_g1 code1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=2 as=0.102p ad=0.102p ps=1.96u pd=1.96u
XUBN1 upb_g1 upb_1 upb_s1 vss sg13_lv_nmos w=0.5u l=0.13u ng=2 as=0.17p ad=0.17p ps=2.36u pd=2.36u
XUBS1 upb_s1 code1 vgl vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u
XUBP1D upb_x1 upb_1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=2 as=0.102p ad=0.102p ps=1.96u pd=1.96u
XUBH1D upb_x1 codeb1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=2 as=0.102p ad=0.102p ps=1.96u pd=1.96u
XUBN1D upb_x1 upb_1 upb_s1d vss sg13_lv_nmos w=0.5u l=0.13u ng=2 as=0.17p ad=0.17p ps=2.36u pd=2.36u
XUBS1D upb_s1d codeb1 vgl vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u
XUBP2 upb_g2 upb_1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=4 as=0.204p ad=0.204p ps=3.92u pd=3.92u
XUBH2 upb_g2 code2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=4 as=0.204p ad=0.204p ps=3.92u pd=3.92u
XUBN2 upb_g2 upb_1 upb_s2 vss sg13_lv_nmos w=1u l=0.13u ng=4 as=0.34p ad=0.34p ps=4.72u pd=4.72u
XUBS2 upb_s2 code2 vgl vss sg13_lv_nmos w=4u l=0.13u ng=4 as=1.36p ad=1.36p ps=10.72u pd=10.72u
XUBP2D upb_x2 upb_1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=4 as=0.204p ad=0.204p ps=3.92u pd=3.92u
XUBH2D upb_x2 codeb2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=4 as=0.204p ad=0.204p ps=3.92u pd=3.92u
XUBN2D upb_x2 upb_1 upb_s2d vss sg13_lv_nmos w=1u l=0.13u ng=4 as=0.34p ad=0.34p ps=4.72u pd=4.72u
XUBS2D upb_s2d codeb2 vgl vss sg13_lv_nmos w=4u l=0.13u ng=4 as=1.36p ad=1.36p ps=10.72u pd=10.72u
XUBP3 upb_g3 upb_1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=8 as=0.408p ad=0.408p ps=7.84u pd=7.84u
XUBH3 upb_g3 code3 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=8 as=0.408p ad=0.408p ps=7.84u pd=7.84u
XUBN3 upb_g3 upb_1 upb_s3 vss sg13_lv_nmos w=2u l=0.13u ng=8 as=0.68p ad=0.68p ps=9.44u pd=9.44u
XUBS3 upb_s3 code3 vgl vss sg13_lv_nmos w=8u l=0.13u ng=8 as=2.72p ad=2.72p ps=21.44u pd=21.44u
XUBP3D upb_x3 upb_1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=8 as=0.408p ad=0.408p ps=7.84u pd=7.84u
XUBH3D upb_x3 codeb3 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=8 as=0.408p ad=0.408p ps=7.84u pd=7.84u
XUBN3D upb_x3 upb_1 upb_s3d vss sg13_lv_nmos w=2u l=0.13u ng=8 as=0.68p ad=0.68p ps=9.44u pd=9.44u
XUBS3D upb_s3d codeb3 vgl vss sg13_lv_nmos w=8u l=0.13u ng=8 as=2.72p ad=2.72p ps=21.44u pd=21.44u
XUBP4 upb_g4 upb_1 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=16 as=0.816p ad=0.816p ps=15.68u pd=15.68u
XUBH4 upb_g4 code4 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=16 as=0.816p ad=0.816p ps=15.68u pd=15.68u
XUBN4 upb_g4 upb_1 upb_s4 vss sg13_lv_nmos w=4u l=0.13u ng=16 as=1.36p ad=1.36p ps=18.88u pd=18.88u
XUBS4 upb_s4 code4 vgl vss sg13_lv_nmos w=16u l=0.13u ng=16 as=5.44p ad=5.44p ps=42.88u pd=42.88u
XUBP4D upb_x4 upb_1 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=16 as=0.816p ad=0.816p ps=15.68u pd=15.68u
XUBH4D upb_x4 codeb4 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=16 as=0.816p ad=0.816p ps=15.68u pd=15.68u
XUBN4D upb_x4 upb_1 upb_s4d vss sg13_lv_nmos w=4u l=0.13u ng=16 as=1.36p ad=1.36p ps=18.88u pd=18.88u
XUBS4D upb_s4d codeb4 vgl vss sg13_lv_nmos w=16u l=0.13u ng=16 as=5.44p ad=5.44p ps=42.88u pd=42.88u

* Up steering, 1 um a unit
XUO8 vctrl upb_g8 pu8 vdd sg13_lv_pmos w=8u l=0.13u ng=8 as=2.72p ad=2.72p ps=21.44u pd=21.44u
XUO0 vctrl upb_g0 pu0 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XUO1 vctrl upb_g1 pu1 vdd sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u
XUO2 vctrl upb_g2 pu2 vdd sg13_lv_pmos w=4u l=0.13u ng=4 as=1.36p ad=1.36p ps=10.72u pd=10.72u
XUO3 vctrl upb_g3 pu3 vdd sg13_lv_pmos w=8u l=0.13u ng=8 as=2.72p ad=2.72p ps=21.44u pd=21.44u
XUO4 vctrl upb_g4 pu4 vdd sg13_lv_pmos w=16u l=0.13u ng=16 as=5.44p ad=5.44p ps=42.88u pd=42.88u
XUD8 dump up_g8 pu8 vdd sg13_lv_pmos w=8u l=0.13u ng=8 as=2.72p ad=2.72p ps=21.44u pd=21.44u
XUD0 dump up_g0 pu0 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XUD1 dump up_g1 pu1 vdd sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u
XUD2 dump up_g2 pu2 vdd sg13_lv_pmos w=4u l=0.13u ng=4 as=1.36p ad=1.36p ps=10.72u pd=10.72u
XUD3 dump up_g3 pu3 vdd sg13_lv_pmos w=8u l=0.13u ng=8 as=2.72p ad=2.72p ps=21.44u pd=21.44u
XUD4 dump up_g4 pu4 vdd sg13_lv_pmos w=16u l=0.13u ng=16 as=5.44p ad=5.44p ps=42.88u pd=42.88u

* Down steering, 1 um a unit
XDO8 vctrl dn_g8 pd8 vss sg13_lv_nmos w=8u l=0.13u ng=8 as=2.72p ad=2.72p ps=21.44u pd=21.44u
XDO0 vctrl dn_g0 pd0 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDO1 vctrl dn_g1 pd1 vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u
XDO2 vctrl dn_g2 pd2 vss sg13_lv_nmos w=4u l=0.13u ng=4 as=1.36p ad=1.36p ps=10.72u pd=10.72u
XDO3 vctrl dn_g3 pd3 vss sg13_lv_nmos w=8u l=0.13u ng=8 as=2.72p ad=2.72p ps=21.44u pd=21.44u
XDO4 vctrl dn_g4 pd4 vss sg13_lv_nmos w=16u l=0.13u ng=16 as=5.44p ad=5.44p ps=42.88u pd=42.88u
XDD8 dump dnb_g8 pd8 vss sg13_lv_nmos w=8u l=0.13u ng=8 as=2.72p ad=2.72p ps=21.44u pd=21.44u
XDD0 dump dnb_g0 pd0 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDD1 dump dnb_g1 pd1 vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u
XDD2 dump dnb_g2 pd2 vss sg13_lv_nmos w=4u l=0.13u ng=4 as=1.36p ad=1.36p ps=10.72u pd=10.72u
XDD3 dump dnb_g3 pd3 vss sg13_lv_nmos w=8u l=0.13u ng=8 as=2.72p ad=2.72p ps=21.44u pd=21.44u
XDD4 dump dnb_g4 pd4 vss sg13_lv_nmos w=16u l=0.13u ng=16 as=5.44p ad=5.44p ps=42.88u pd=42.88u

* Dummy switch gates
* One switch copy a unit for each idle driver, with source and drain on a node at the pd or pu
* level, so that its channel charge matches a real switch's. A group's two dummies on a node
* toggle in opposite directions and return most of that charge to each other.
XDAL0 dummy_n dn_x0 dummy_n vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDAL1 dummy_n dn_x1 dummy_n vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u
XDAL2 dummy_n dn_x2 dummy_n vss sg13_lv_nmos w=4u l=0.13u ng=4 as=1.36p ad=1.36p ps=10.72u pd=10.72u
XDAL3 dummy_n dn_x3 dummy_n vss sg13_lv_nmos w=8u l=0.13u ng=8 as=2.72p ad=2.72p ps=21.44u pd=21.44u
XDAL4 dummy_n dn_x4 dummy_n vss sg13_lv_nmos w=16u l=0.13u ng=16 as=5.44p ad=5.44p ps=42.88u pd=42.88u
XDBL0 dummy_n dnb_x0 dummy_n vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDBL1 dummy_n dnb_x1 dummy_n vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u
XDBL2 dummy_n dnb_x2 dummy_n vss sg13_lv_nmos w=4u l=0.13u ng=4 as=1.36p ad=1.36p ps=10.72u pd=10.72u
XDBL3 dummy_n dnb_x3 dummy_n vss sg13_lv_nmos w=8u l=0.13u ng=8 as=2.72p ad=2.72p ps=21.44u pd=21.44u
XDBL4 dummy_n dnb_x4 dummy_n vss sg13_lv_nmos w=16u l=0.13u ng=16 as=5.44p ad=5.44p ps=42.88u pd=42.88u
XUAL0 dummy_p up_x0 dummy_p vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XUAL1 dummy_p up_x1 dummy_p vdd sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u
XUAL2 dummy_p up_x2 dummy_p vdd sg13_lv_pmos w=4u l=0.13u ng=4 as=1.36p ad=1.36p ps=10.72u pd=10.72u
XUAL3 dummy_p up_x3 dummy_p vdd sg13_lv_pmos w=8u l=0.13u ng=8 as=2.72p ad=2.72p ps=21.44u pd=21.44u
XUAL4 dummy_p up_x4 dummy_p vdd sg13_lv_pmos w=16u l=0.13u ng=16 as=5.44p ad=5.44p ps=42.88u pd=42.88u
XUBL0 dummy_p upb_x0 dummy_p vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XUBL1 dummy_p upb_x1 dummy_p vdd sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u
XUBL2 dummy_p upb_x2 dummy_p vdd sg13_lv_pmos w=4u l=0.13u ng=4 as=1.36p ad=1.36p ps=10.72u pd=10.72u
XUBL3 dummy_p upb_x3 dummy_p vdd sg13_lv_pmos w=8u l=0.13u ng=8 as=2.72p ad=2.72p ps=21.44u pd=21.44u
XUBL4 dummy_p upb_x4 dummy_p vdd sg13_lv_pmos w=16u l=0.13u ng=16 as=5.44p ad=5.44p ps=42.88u pd=42.88u

* Dummy channel nodes
* No DC flows here, so 26 kohm to each rail diode's source holds them at the pd and pu level.
XDNR dummy_n vgnr vss rppd w=0.5u l=50u b=0
XDNC dummy_n vss cap_cmim w=15u l=15u
XDPR vglr dummy_p vss rppd w=0.5u l=50u b=0
XDPC dummy_p vss cap_cmim w=15u l=15u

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

* Switch gate lines, longer for the larger groups, and the dummies' the same
Cwdn_g8 dn_g8 vss 2f
Cwdn_g0 dn_g0 vss 1f
Cwdn_g1 dn_g1 vss 1f
Cwdn_g2 dn_g2 vss 1.5f
Cwdn_g3 dn_g3 vss 2f
Cwdn_g4 dn_g4 vss 3f
Cwdn_x0 dn_x0 vss 1f
Cwdn_x1 dn_x1 vss 1f
Cwdn_x2 dn_x2 vss 1.5f
Cwdn_x3 dn_x3 vss 2f
Cwdn_x4 dn_x4 vss 3f
Cwdnb_g8 dnb_g8 vss 2f
Cwdnb_g0 dnb_g0 vss 1f
Cwdnb_g1 dnb_g1 vss 1f
Cwdnb_g2 dnb_g2 vss 1.5f
Cwdnb_g3 dnb_g3 vss 2f
Cwdnb_g4 dnb_g4 vss 3f
Cwdnb_x0 dnb_x0 vss 1f
Cwdnb_x1 dnb_x1 vss 1f
Cwdnb_x2 dnb_x2 vss 1.5f
Cwdnb_x3 dnb_x3 vss 2f
Cwdnb_x4 dnb_x4 vss 3f
Cwup_g8 up_g8 vss 2f
Cwup_g0 up_g0 vss 1f
Cwup_g1 up_g1 vss 1f
Cwup_g2 up_g2 vss 1.5f
Cwup_g3 up_g3 vss 2f
Cwup_g4 up_g4 vss 3f
Cwup_x0 up_x0 vss 1f
Cwup_x1 up_x1 vss 1f
Cwup_x2 up_x2 vss 1.5f
Cwup_x3 up_x3 vss 2f
Cwup_x4 up_x4 vss 3f
Cwupb_g8 upb_g8 vss 2f
Cwupb_g0 upb_g0 vss 1f
Cwupb_g1 upb_g1 vss 1f
Cwupb_g2 upb_g2 vss 1.5f
Cwupb_g3 upb_g3 vss 2f
Cwupb_g4 upb_g4 vss 3f
Cwupb_x0 upb_x0 vss 1f
Cwupb_x1 upb_x1 vss 1f
Cwupb_x2 upb_x2 vss 1.5f
Cwupb_x3 upb_x3 vss 2f
Cwupb_x4 upb_x4 vss 3f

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
Cwdn_1 dn_1 vss 4f
Cwdnb_1 dnb_1 vss 4f
Cwup_1 up_1 vss 4f
Cwupb_1 upb_1 vss 4f
Cwdummy_n dummy_n vss 2f
Cwdummy_p dummy_p vss 2f
Cwdn_s8 dn_s8 vss 0.5f
Cwdn_s0 dn_s0 vss 0.5f
Cwdn_s0d dn_s0d vss 0.5f
Cwdn_s1 dn_s1 vss 0.5f
Cwdn_s1d dn_s1d vss 0.5f
Cwdn_s2 dn_s2 vss 0.5f
Cwdn_s2d dn_s2d vss 0.5f
Cwdn_s3 dn_s3 vss 0.5f
Cwdn_s3d dn_s3d vss 0.5f
Cwdn_s4 dn_s4 vss 0.5f
Cwdn_s4d dn_s4d vss 0.5f
Cwdnb_s8 dnb_s8 vss 0.5f
Cwdnb_s0 dnb_s0 vss 0.5f
Cwdnb_s0d dnb_s0d vss 0.5f
Cwdnb_s1 dnb_s1 vss 0.5f
Cwdnb_s1d dnb_s1d vss 0.5f
Cwdnb_s2 dnb_s2 vss 0.5f
Cwdnb_s2d dnb_s2d vss 0.5f
Cwdnb_s3 dnb_s3 vss 0.5f
Cwdnb_s3d dnb_s3d vss 0.5f
Cwdnb_s4 dnb_s4 vss 0.5f
Cwdnb_s4d dnb_s4d vss 0.5f
Cwup_s8 up_s8 vss 0.5f
Cwup_s0 up_s0 vss 0.5f
Cwup_s0d up_s0d vss 0.5f
Cwup_s1 up_s1 vss 0.5f
Cwup_s1d up_s1d vss 0.5f
Cwup_s2 up_s2 vss 0.5f
Cwup_s2d up_s2d vss 0.5f
Cwup_s3 up_s3 vss 0.5f
Cwup_s3d up_s3d vss 0.5f
Cwup_s4 up_s4 vss 0.5f
Cwup_s4d up_s4d vss 0.5f
Cwupb_s8 upb_s8 vss 0.5f
Cwupb_s0 upb_s0 vss 0.5f
Cwupb_s0d upb_s0d vss 0.5f
Cwupb_s1 upb_s1 vss 0.5f
Cwupb_s1d upb_s1d vss 0.5f
Cwupb_s2 upb_s2 vss 0.5f
Cwupb_s2d upb_s2d vss 0.5f
Cwupb_s3 upb_s3 vss 0.5f
Cwupb_s3d upb_s3d vss 0.5f
Cwupb_s4 upb_s4 vss 0.5f
Cwupb_s4d upb_s4d vss 0.5f
.ends charge_pump
