* Phase-frequency detector
.subckt pfd ref fb hold up upb dn dnb vdd vss

* Reference flip-flop
* Dynamic reset flop. ref low precharges the set node, a rising ref then pulls ref_qb low, and
* reset pulls the set node low, which lifts ref_qb until the next rising edge. The floating
* nodes hold for at most half a 4 ns cycle. The flops and the first output inverters are about
* four times minimum width, because their mismatch sets the detector's share of static phase.
XFr1 ref_pull ref vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XFr2 ref_set reset ref_pull vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XFr3 ref_set reset vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XFr4 ref_qb ref_set vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XFr5 ref_qb ref ref_stack vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XFr6 ref_stack ref_set vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Feedback flip-flop
XFf1 fb_pull fb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XFf2 fb_set reset fb_pull vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XFf3 fb_set reset vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XFf4 fb_qb fb_set vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XFf5 fb_qb fb fb_stack vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XFf6 fb_stack fb_set vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Reset AND
* Two mirrored series stacks, so that neither input sees the faster transistor.
XA1 and_left ref_qb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XA2 coincide fb_qb and_left vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XA5 and_right fb_qb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XA6 coincide ref_qb and_right vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XA3 coincide ref_qb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XA4 coincide fb_qb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Reset delay
* The AND-to-reset delay is about 220 ps at typ and 160 ps at fast, so the pump gates are fully
* on before reset even at zero phase error.
XD1P delay1 coincide vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XD1N delay1 coincide vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XD2P delay2 delay1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XD2N delay2 delay1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Reset OR hold
XH1 or_stack delay2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XH2 reset_b hold or_stack vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XH3 reset_b delay2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XH4 reset_b hold vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XH5P reset reset_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XH5N reset reset_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Up outputs
* The pass gate in the complementary path stands in for the third inverter, so up and upb switch
* together. The last stages pull down harder than up, so up and upb cross near 0.2 V and one of
* the pump's PMOS switches is always on. Each drives 8 to 10 fF of pump gate.
XOr1P up_a ref_qb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XOr1N up_a ref_qb vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XOr2P up_b up_a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XOr2N up_b up_a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XOr3P up up_b vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XOr3N up up_b vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XOr4P upb_a ref_qb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XOr4N upb_a ref_qb vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XOrTP upb_b vss upb_a vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XOrTN upb_b vdd upb_a vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XOr5P upb upb_b vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XOr5N upb upb_b vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u

* Dn outputs
* Here the pull-up is the strong side, for a crossing near 0.9 V into the NMOS switches.
XOf1P dn_a fb_qb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XOf1N dn_a fb_qb vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XOf2P dn_b dn_a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XOf2N dn_b dn_a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XOf3P dn dn_b vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=2 as=0.85p ad=0.475p ps=6.36u pd=3.26u
XOf3N dn dn_b vss vss sg13_lv_nmos w=1.1u l=0.13u ng=1 as=0.374p ad=0.374p ps=2.88u pd=2.88u
XOf4P dnb_a fb_qb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XOf4N dnb_a fb_qb vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XOfTP dnb_b vss dnb_a vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XOfTN dnb_b vdd dnb_a vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XOf5P dnb dnb_b vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=2 as=0.85p ad=0.475p ps=6.36u pd=3.26u
XOf5N dnb dnb_b vss vss sg13_lv_nmos w=1.1u l=0.13u ng=1 as=0.374p ad=0.374p ps=2.88u pd=2.88u

* Wire loads
Cwref_set ref_set vss 1f
Cwref_qb ref_qb vss 2f
Cwfb_set fb_set vss 1f
Cwfb_qb fb_qb vss 2f
Cwcoincide coincide vss 1f
Cwdelay1 delay1 vss 1f
Cwdelay2 delay2 vss 1f
Cwreset reset vss 3f
Cwreset_b reset_b vss 1f
Cwup_a up_a vss 1f
Cwup_b up_b vss 1f
Cwupb_a upb_a vss 1f
Cwupb_b upb_b vss 1f
Cwdn_a dn_a vss 1f
Cwdn_b dn_b vss 1f
Cwdnb_a dnb_a vss 1f
Cwdnb_b dnb_b vss 1f
* The four outputs run about 40 um to the pump gates.
Cwup up vss 5f
Cwupb upb vss 5f
Cwdn dn vss 5f
Cwdnb dnb vss 5f
.ends pfd
