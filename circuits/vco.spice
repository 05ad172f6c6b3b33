* Oscillator

.subckt vco outp outn vctrl band4 band3 band2 band1 band0 single_bias vdd vss
Xcore outp outn vdd vss vco_core
Xtank outp outn vctrl band4 band3 band2 band1 band0 single_bias vdd vss tank_tuning
Xcoil outp outn ct vss coil
.ends vco
