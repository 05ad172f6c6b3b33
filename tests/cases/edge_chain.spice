* Edge chain for the stage search
.subckt inverter a y vdd vss
XMn y a vss vss sg13_lv_nmos w=1u l=0.13u
XMp y a vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends inverter

.subckt chain in inb out vdd vss
xfirst in mid vdd vss inverter
XCcouple mid gate cap_cmim w=5u l=5u
XRbias second gate vss rppd w=0.5u l=20u b=0
XMsecondn second gate vss vss sg13_lv_nmos w=1u l=0.13u
XMsecondp second gate vdd vdd sg13_lv_pmos w=2u
+ l=0.13u
XMclockn out clk stack vss sg13_lv_nmos w=1u l=0.13u
XMstackn stack second vss vss sg13_lv_nmos w=1u l=0.13u
XMclockp out second vdd vdd sg13_lv_pmos w=2u l=0.13u
xclock in clk vdd vss inverter
xdummy inb spare vdd vss inverter
Cwout out vss 2f
.ends chain
