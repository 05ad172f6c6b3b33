* Programmable divider
.subckt divider inp inn p3 p2 p1 p0 ibias out tap vdd vss

* first stage at the oscillator frequency
xcml inp inn cmlp cmln mod1 mod0 p0 ibias vdd vss divider_cml23
xconv cmlp cmln clk1 vdd vss cml_to_cmos

* TSPC chain, the last modin tied high
xtspc1 clk1 tap mod2 mod1 p1 vdd vss divider_tspc23_first
xtspc2 tap clk3 mod3 mod2 p2 vdd vss divider_tspc23
xtspc3 clk3 out vdd mod3 p3 vdd vss divider_tspc23
.ends divider
