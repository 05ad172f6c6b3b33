* Programmable divider
.subckt divider inp inn p3 p2 p1 p0 ibias out tap vdd vss

* first stage at the oscillator frequency
xcml inp inn cmlp cmln mod1 mod0 p0 ibias vdd vss divider_cml23
xconv cmlp cmln clk1 vdd vss cml_to_cmos

* TSPC chain, the last modin tied high
xtspc1 clk1 clk2 mod2 mod1 p1 vdd vss divider_tspc23_first
xtspc2 clk2 clk3 mod3 mod2 p2 vdd vss divider_tspc23
xtspc3 clk3 last vdd mod3 p3 vdd vss divider_tspc23

* Output driver
* fb runs 150 um to the detector and the counter. From the last cell's own 2/1 um inverter it
* rose in 168 ps (10 to 90 %) at slow, and the detector's zero with that edge lay 43 to 55 ps
* away from its zero with a 50 ps edge, so two inverters at a fan-out of three give it an edge
* like the reference's.
XOD1P last_b last vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=5.36u pd=2.76u
XOD1N last_b last vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XOD2P out last_b vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=8.12u pd=7.52u
XOD2N out last_b vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=7.36u pd=3.76u
Cwlast last vss 2f
Cwlast_b last_b vss 2f

* Tap driver
* The tap runs 100 um to the counter (8 fF) into its input gates. With that 12 fF on the first
* cell's output, which clocks the second cell, the divider bench at the slow corner's top
* frequency (6.916 GHz) counted ratios 17, 21 and 25 wrong (5 wrong counts), so a small inverter
* takes the tap off clk2 (about 2 fF) and a second one at a fan-out of three drives the route.
XTB1P tap_b clk2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTB1N tap_b clk2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XTB2P tap tap_b vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=4.36u pd=2.26u
XTB2N tap tap_b vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
Cwclk2 clk2 vss 1f
Cwtap_b tap_b vss 1f
.ends divider
