* CML to CMOS converter
.subckt cml_to_cmos inp inn out vdd vss

* Input pair with mirror load
* The pair loads both CML outputs alike. inn drives the diode side, so out falls when
* inp rises and the first TSPC cell counts the falling edges of the CML output. That
* places the TSPC modout change in the middle of the CML cell's sampling window.
* The mirror width puts sense near the first inverter's threshold at every corner, and
* the 0.43 kohm tail (about 400 uA) lets sense follow the single short pulse of a
* divide-by-3 cycle at 125 C and drive a wider first inverter. If the converter misses
* that pulse, the TSPC chain stops with modout high and the CML cell then divides by 3
* for good.
XMinn diode inn tail vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
XMinp sense inp tail vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
XMdiode diode diode vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.4u pd=6.76u
XMmirror sense diode vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.4u pd=6.76u
XRtail tail vss vss rppd w=1u l=1.5u b=0

* Tapered inverters, about 1.7 a stage into the first TSPC cell's clock
* At ss and 125 C a fan-out of two left every stage short of the rails at 3.5 GHz, and
* each stage's duty error and memory of the previous phase added up to 50 ps at clk1.
XMinv1p stage1 sense vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMinv1n stage1 sense vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMinv2p stage2 stage1 vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=2 as=0.85p ad=0.475p ps=6.36u pd=3.26u
XMinv2n stage2 stage1 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMinv3p stage3 stage2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMinv3n stage3 stage2 vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
XMinv4p out stage3 vdd vdd sg13_lv_pmos w=7u l=0.13u ng=2 as=2.38p ad=1.33p ps=15.4u pd=7.76u
XMinv4n out stage3 vss vss sg13_lv_nmos w=3.5u l=0.13u ng=2 as=1.19p ad=0.665p ps=8.36u pd=4.26u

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
