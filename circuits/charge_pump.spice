* Charge pump
.subckt charge_pump up upb dn dnb code4 code3 code2 code1 code0 force_low force_mid force_high
+ v035 v060 v085 iref vctrl vdd vss

* Reference and cascode bias
* A unit sinks 12.5 uA, so the 25 uA reference takes two. W/L = 8/2 puts the sink in weak
* inversion, saturated at 0.15 V, with sigma(Vth) near 1 mV a unit. Each sink has its own small
* cascode, whose low threshold at L = 1 um leaves both saturated with pd at 0.27 V. The cascodes
* are kept narrow because their drains load pd.
XMRK iref vcas rm vss sg13_lv_nmos w=2u l=1u ng=1 m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMR rm iref vss vss sg13_lv_nmos w=8u l=2u ng=4 m=2 as=2.12p ad=1.52p ps=14.1u pd=9.52u
XBK vcas vcas vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XBKP vcas pbias vdd vdd sg13_lv_pmos w=6u l=0.5u ng=2 m=1 as=2.04p ad=1.14p ps=13.4u pd=6.76u

* Sinks, base 8 units and binary code groups
XMN8 pm8 iref vss vss sg13_lv_nmos w=8u l=2u ng=4 m=8 as=2.12p ad=1.52p ps=14.1u pd=9.52u
XMN0 pm0 gn0 vss vss sg13_lv_nmos w=8u l=2u ng=4 m=1 as=2.12p ad=1.52p ps=14.1u pd=9.52u
XMN1 pm1 gn1 vss vss sg13_lv_nmos w=8u l=2u ng=4 m=2 as=2.12p ad=1.52p ps=14.1u pd=9.52u
XMN2 pm2 gn2 vss vss sg13_lv_nmos w=8u l=2u ng=4 m=4 as=2.12p ad=1.52p ps=14.1u pd=9.52u
XMN3 pm3 gn3 vss vss sg13_lv_nmos w=8u l=2u ng=4 m=8 as=2.12p ad=1.52p ps=14.1u pd=9.52u
XMN4 pm4 gn4 vss vss sg13_lv_nmos w=8u l=2u ng=4 m=16 as=2.12p ad=1.52p ps=14.1u pd=9.52u

* Sink cascodes
XMK8 pd vcas pm8 vss sg13_lv_nmos w=2u l=1u ng=1 m=8 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMK0 pd vcas pm0 vss sg13_lv_nmos w=2u l=1u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMK1 pd vcas pm1 vss sg13_lv_nmos w=2u l=1u ng=1 m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMK2 pd vcas pm2 vss sg13_lv_nmos w=2u l=1u ng=1 m=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMK3 pd vcas pm3 vss sg13_lv_nmos w=2u l=1u ng=1 m=8 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMK4 pd vcas pm4 vss sg13_lv_nmos w=2u l=1u ng=1 m=16 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Sources, same grouping
* W/L = 12 keeps a unit near saturation at 0.2 V source-drain, which is what is left at
* vctrl = 0.85 V and the slow supply. L = 0.5 um rather than longer keeps the drain load on pu
* small. The gate voltage comes from the replica amplifier.
XMP8 pu vbp vdd vdd sg13_lv_pmos w=6u l=0.5u ng=2 m=8 as=2.04p ad=1.14p ps=13.4u pd=6.76u
XMP0 pu gp0 vdd vdd sg13_lv_pmos w=6u l=0.5u ng=2 m=1 as=2.04p ad=1.14p ps=13.4u pd=6.76u
XMP1 pu gp1 vdd vdd sg13_lv_pmos w=6u l=0.5u ng=2 m=2 as=2.04p ad=1.14p ps=13.4u pd=6.76u
XMP2 pu gp2 vdd vdd sg13_lv_pmos w=6u l=0.5u ng=2 m=4 as=2.04p ad=1.14p ps=13.4u pd=6.76u
XMP3 pu gp3 vdd vdd sg13_lv_pmos w=6u l=0.5u ng=2 m=8 as=2.04p ad=1.14p ps=13.4u pd=6.76u
XMP4 pu gp4 vdd vdd sg13_lv_pmos w=6u l=0.5u ng=2 m=16 as=2.04p ad=1.14p ps=13.4u pd=6.76u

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

* Up steering
* PMOS pair, driven by up and upb with a low crossing so that one gate is always on. At low
* vctrl the pair runs saturated and acts as the cascode of the sources.
XUO vctrl upb pu vdd sg13_lv_pmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.6u pd=19u
XUD dump up pu vdd sg13_lv_pmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.6u pd=19u

* Down steering
* NMOS pair with a high crossing, the mirror of the up side.
XDO vctrl dn pd vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.1u pd=9.52u
XDD dump dnb pd vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.1u pd=9.52u

* Replica branch
* Eight units through switches scaled to 1/3 of the output switches, so the replica sees the
* drops of code 16 at the same vctrl. Its mismatch to the main arrays sets most of the pump's
* share of static phase spread, hence 100 uA rather than a smaller replica.
XRP rpu vbp vdd vdd sg13_lv_pmos w=6u l=0.5u ng=2 m=8 as=2.04p ad=1.14p ps=13.4u pd=6.76u
XRU replica vss rpu vdd sg13_lv_pmos w=5.33u l=0.13u ng=2 as=1.81p ad=1.01p ps=12u pd=6.09u
XRD replica vdd rpd vss sg13_lv_nmos w=2.67u l=0.13u ng=1 as=0.908p ad=0.908p ps=6.02u pd=6.02u
XRK rpd vcas rpm vss sg13_lv_nmos w=2u l=1u ng=1 m=8 as=0.68p ad=0.68p ps=4.68u pd=4.68u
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
* of one-sided pulses within a reference cycle.
XAD1 dan1 vctrl datn vss sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XAD2 dump dump datn vss sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XAD3 datn iref vss vss sg13_lv_nmos w=8u l=2u ng=4 m=2 as=2.12p ad=1.52p ps=14.1u pd=9.52u
XAD4 dan1 dan1 vdd vdd sg13_lv_pmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XAD5 dump dan1 vdd vdd sg13_lv_pmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XAD6 dap1 vctrl datp vdd sg13_lv_pmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XAD7 dump dump datp vdd sg13_lv_pmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XAD8 datp pbias vdd vdd sg13_lv_pmos w=6u l=0.5u ng=2 m=2 as=2.04p ad=1.14p ps=13.4u pd=6.76u
XAD9 dap1 dap1 vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XAD10 dump dap1 vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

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
XFM vctrl force_mid v060 vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XFMP vctrl force_midb v060 vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.1u pd=9.52u
XFH vctrl force_high v085 vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XFHP vctrl force_highb v085 vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.1u pd=9.52u

* Wire loads
* The bias lines and pu, pd run along the unit arrays, about 120 um each.
Cwiref iref vss 12f
Cwvcas vcas vss 10f
Cwvbp vbp vss 12f
Cwpu pu vss 10f
Cwpd pd vss 10f
Cwvctrl vctrl vss 5f
Cwdump dump vss 5f
Cwpbias pbias vss 3f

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
Cwpm8 pm8 vss 2f
Cwpm0 pm0 vss 1f
Cwpm1 pm1 vss 1f
Cwpm2 pm2 vss 1f
Cwpm3 pm3 vss 2f
Cwpm4 pm4 vss 3f
Cwreplica replica vss 2f
Cwrpu rpu vss 1f
Cwrpd rpd vss 1f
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
.ends charge_pump
