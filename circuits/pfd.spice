* Phase-frequency detector

* Input stage
* The same stage takes ref and fb, so that the flip-flops see one edge whatever drives the input:
* the divider's last cell gives 90 to 170 ps from 10 to 90 %, the reference 40 ps. The first
* inverter keeps the input's load at 3 um of gate, as the flip-flop's input was before; the
* second, three times wider, drives the wide flip-flop's 12 um input with a fan-out of 1.3.
.subckt pfd_input in out vdd vss
XI1P mid in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XI1N mid in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XI2P out mid vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=7.36u pd=3.76u
XI2N out mid vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
Cwmid mid vss 1f
Cwout out vss 3f
.ends pfd_input

.subckt pfd ref fb hold up upb dn dnb vdd vss
XIref ref ref_in vdd vss pfd_input
XIfb fb fb_in vdd vss pfd_input

* Reference flip-flop
* Dynamic reset flop. ref low precharges the set node, a rising ref then pulls ref_qb low, and
* reset pulls the set node low, which lifts ref_qb until the next rising edge. The floating
* nodes hold for at most half a 4 ns cycle. Every device from here to the reset driver has four
* times the gate area of the minimum-size path, by width at minimum length, and each stage's load
* grows with it, so the delays stay and their random spread halves. A longer channel at the same
* W/L would quadruple load and delay for half the threshold spread. The first output inverters
* are twice the minimum-size path and drive the second ones at a fan-out near one. At four times
* their output node's pole lay near 3 GHz, and the model's held-stage noise there no longer fell
* off within its 100 GHz band (10.4 % in the top decade at typ, against 10 %). At twice, the
* pump's zeros sit about 4 ps lower at typ, and the output stages' group spreads 3.3 to 3.4 ps
* by point under mismatch at typ (failure notes, Pump and PFD).
XFr1 ref_pull ref_in vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=5.36u pd=2.76u
XFr2 ref_set reset ref_pull vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=5.36u pd=2.76u
XFr3 ref_set reset vss vss sg13_lv_nmos w=4.8u l=0.13u ng=2 as=1.63p ad=0.912p ps=6.16u pd=3.16u
XFr4 ref_qb ref_set vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=9.36u pd=4.76u
XFr5 ref_qb ref_in ref_stack vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=9.36u pd=4.76u
XFr6 ref_stack ref_set vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=9.36u pd=4.76u

* Feedback flip-flop
XFf1 fb_pull fb_in vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=5.36u pd=2.76u
XFf2 fb_set reset fb_pull vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=5.36u pd=2.76u
XFf3 fb_set reset vss vss sg13_lv_nmos w=4.8u l=0.13u ng=2 as=1.63p ad=0.912p ps=6.16u pd=3.16u
XFf4 fb_qb fb_set vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=9.36u pd=4.76u
XFf5 fb_qb fb_in fb_stack vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=9.36u pd=4.76u
XFf6 fb_stack fb_set vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=9.36u pd=4.76u

* Reset AND
* Two mirrored series stacks, so that neither input sees the faster transistor.
XA1 and_left ref_qb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=5.36u pd=2.76u
XA2 coincide fb_qb and_left vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=5.36u pd=2.76u
XA5 and_right fb_qb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=5.36u pd=2.76u
XA6 coincide ref_qb and_right vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=5.36u pd=2.76u
XA3 coincide ref_qb vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XA4 coincide fb_qb vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u

* Reset delay
* The AND-to-reset delay is about 220 ps at typ and 160 ps at fast, so the pump gates are fully
* on before reset even at zero phase error.
XD1P delay1 coincide vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XD1N delay1 coincide vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XD2P delay2 delay1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XD2N delay2 delay1 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u

* Reset OR hold
XH1 or_stack delay2 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=9.36u pd=4.76u
XH2 reset_b hold or_stack vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=9.36u pd=4.76u
XH3 reset_b delay2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XH4 reset_b hold vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XH5P reset reset_b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=5.36u pd=2.76u
XH5N reset reset_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Up outputs
* The pass gate in the complementary path stands in for the third inverter, so up and upb switch
* together. The last stages pull down harder than up, so up and upb cross near 0.2 V and one of
* the pump's PMOS switches is always on. The last stages are twice the minimum-size path and
* their load, the pump's first stages, four times its first drawing, so each keeps the fan-out
* that it had with both at half that (2.6 on up, 1.1 on dn). Last stages four times wider with
* their load unchanged moved the pump's zero by 20 ps across the vctrl window at slow.
XOr1P up_a ref_qb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=5.36u pd=2.76u
XOr1N up_a ref_qb vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
XOr2P up_b up_a vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=5.36u pd=2.76u
XOr2N up_b up_a vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XOr3P up up_b vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
XOr3N up up_b vss vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
XOr4P upb_a ref_qb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=5.36u pd=2.76u
XOr4N upb_a ref_qb vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
XOrTP upb_b vss upb_a vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=5.36u pd=2.76u
XOrTN upb_b vdd upb_a vss sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
XOr5P upb upb_b vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
XOr5N upb upb_b vss vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u

* Dn outputs
* Here the pull-up is the strong side, for a crossing near 0.9 V into the NMOS switches.
XOf1P dn_a fb_qb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=5.36u pd=2.76u
XOf1N dn_a fb_qb vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
XOf2P dn_b dn_a vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=5.36u pd=2.76u
XOf2N dn_b dn_a vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XOf3P dn dn_b vdd vdd sg13_lv_pmos w=5u l=0.13u ng=4 as=1.325p ad=0.95p ps=9.62u pd=6.52u
XOf3N dn dn_b vss vss sg13_lv_nmos w=2.2u l=0.13u ng=2 as=0.748p ad=0.418p ps=5.76u pd=2.96u
XOf4P dnb_a fb_qb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=5.36u pd=2.76u
XOf4N dnb_a fb_qb vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
XOfTP dnb_b vss dnb_a vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=5.36u pd=2.76u
XOfTN dnb_b vdd dnb_a vss sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
XOf5P dnb dnb_b vdd vdd sg13_lv_pmos w=5u l=0.13u ng=4 as=1.325p ad=0.95p ps=9.62u pd=6.52u
XOf5N dnb dnb_b vss vss sg13_lv_nmos w=2.2u l=0.13u ng=2 as=0.748p ad=0.418p ps=5.76u pd=2.96u

* Wire loads
* Two to four times the device width, about twice the wire length inside the cell.
Cwref_in ref_in vss 2f
Cwfb_in fb_in vss 2f
Cwref_set ref_set vss 2f
Cwref_qb ref_qb vss 4f
Cwfb_set fb_set vss 2f
Cwfb_qb fb_qb vss 4f
Cwcoincide coincide vss 2f
Cwdelay1 delay1 vss 2f
Cwdelay2 delay2 vss 2f
Cwreset reset vss 6f
Cwreset_b reset_b vss 2f
Cwup_a up_a vss 2f
Cwup_b up_b vss 2f
Cwupb_a upb_a vss 2f
Cwupb_b upb_b vss 2f
Cwdn_a dn_a vss 2f
Cwdn_b dn_b vss 2f
Cwdnb_a dnb_a vss 2f
Cwdnb_b dnb_b vss 2f
* The four outputs run about 40 um to the edge of the cell, towards the pump.
Cwup up vss 5f
Cwupb upb vss 5f
Cwdn dn vss 5f
Cwdnb dnb vss 5f
.ends pfd
