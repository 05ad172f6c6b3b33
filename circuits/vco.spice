* Oscillator

.subckt vco outp outn vctrl band4 band3 band2 band1 band0 single_bias vdd vss
Xcore outp outn vdd vss vco_core
Xtank outp outn vctrl band4 band3 band2 band1 band0 single_bias vdd vss tank_tuning
Xcoil outp outn ct vss coil

* Fixed tank capacitance, 87 fF a side
* The regulated rail lies 0.2 to 0.3 V under the supply and raises every band by 3 to 4 %.
* These bring the top at slow back to where the divider and its front were sized.
XCfixp outp vss cap_cmim w=7.6u l=7.6u
XCfixn outn vss cap_cmim w=7.6u l=7.6u
.ends vco
