* CML to CMOS converter
.subckt cml_to_cmos inp inn out vdd vss

* Input pair with mirror load
* The pair loads both CML outputs alike. inn drives the diode side, so out falls when
* inp rises and the first TSPC cell counts the falling edges of the CML output. That
* places the TSPC modout change in the middle of the CML cell's sampling window.
* The mirror width puts sense near the first inverter's threshold at every corner, and
* the 0.6 kohm tail (about 300 uA) lets sense follow the single short pulse of a
* divide-by-3 cycle at 125 C. If the converter misses that pulse, the TSPC chain stops
* with modout high and the CML cell then divides by 3 for good.
XMinn diode inn tail vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
XMinp sense inp tail vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
XMdiode diode diode vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMmirror sense diode vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XRtail tail vss vss rppd w=1u l=2u b=0

* Tapered inverters, a factor of two a stage into the first TSPC cell's clock
* The smallest stage keeps sense fast. Edges of 30 ps or less are needed by the TSPC
* cell at 3.3 GHz and 125 C.
XMinv1p stage1 sense vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMinv1n stage1 sense vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMinv2p stage2 stage1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
XMinv2n stage2 stage1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMinv3p stage3 stage2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMinv3n stage3 stage2 vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
XMinv4p out stage3 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
XMinv4n out stage3 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* Wire loads
* out runs about 30 um to the first TSPC cell.
Cwdiode diode vss 1f
Cwsense sense vss 1f
Cwtail tail vss 1f
Cwstage1 stage1 vss 1f
Cwstage2 stage2 vss 1f
Cwstage3 stage3 vss 1f
Cwout out vss 3f
.ends cml_to_cmos
