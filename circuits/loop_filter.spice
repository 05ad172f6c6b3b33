* Loop filter
.subckt loop_filter vctrl vss

* Zero, 11 kohm and 20 pF
XR1 vctrl zero vss rppd w=1u l=42.5u b=0
XC1 zero vss cap_cmim w=115.5u l=115.5u

* Ripple capacitor
* Sized so that the whole vctrl node, with the varactor channels, the pump and the force gates,
* comes to 1.25 pF.
XC2 vctrl vss cap_cmim w=24.4u l=24.4u

* Wire loads
* vctrl runs about 150 um to the pump and the oscillator.
Cwvctrl vctrl vss 10f
Cwzero zero vss 3f
.ends loop_filter
