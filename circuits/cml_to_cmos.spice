* CML to CMOS converter
.subckt cml_to_cmos inp inn out vdd vss

* Input pair with mirror load
* The pair loads both CML outputs alike. The rppd tail sets about 150 uA from the CML
* common mode, and the mirror output swings from about 0.2 V to near vdd.
XMinp diode inp tail vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
XMinn sense inn tail vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
XMdiode diode diode vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
XMmirror sense diode vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
XRtail tail vss vss rppd w=1u l=6u b=0

* Restoring inverters, sized for the first TSPC cell's clock load
XMinv1p mid sense vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMinv1n mid sense vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMinv2p out mid vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMinv2n out mid vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Wire loads
* out runs about 30 um to the first TSPC cell.
Cwdiode diode vss 1f
Cwsense sense vss 1f
Cwtail tail vss 1f
Cwmid mid vss 1f
Cwout out vss 3f
.ends cml_to_cmos
