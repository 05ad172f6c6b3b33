* Stage kinds for the edge walk
.subckt nand2 a b y vdd vss
XMp1 y a vdd vdd sg13_lv_pmos w=1u l=0.13u
XMp2 y b vdd vdd sg13_lv_pmos w=1u l=0.13u
XMn1 y a mid vss sg13_lv_nmos w=1u l=0.13u
XMn2 mid b vss vss sg13_lv_nmos w=1u l=0.13u
.ends nand2

.subckt latch dp dn ckp ckn qp qn vdd vss
XMtrack track ckp vss vss sg13_lv_nmos w=2u l=0.13u
XMhold hold ckn vss vss sg13_lv_nmos w=2u l=0.13u
XMdatap qn dp track vss sg13_lv_nmos w=2u l=0.13u
XMdatan qp dn track vss sg13_lv_nmos w=2u l=0.13u
XMkeepp qn qp hold vss sg13_lv_nmos w=2u l=0.13u
XMkeepn qp qn hold vss sg13_lv_nmos w=2u l=0.13u
XRloadp vdd qp vss rppd w=1u l=6u b=0
XRloadn vdd qn vss rppd w=1u l=6u b=0
.ends latch

.subckt tspc clk d q vdd vss
XMy1 y clk vdd vdd sg13_lv_pmos w=2u l=0.13u
XMy2 y d foot vss sg13_lv_nmos w=2u l=0.13u
XMy3 foot clk vss vss sg13_lv_nmos w=2u l=0.13u
XMq1 q y vdd vdd sg13_lv_pmos w=2u l=0.13u
XMq2 q clk stack vss sg13_lv_nmos w=2u l=0.13u
XMq3 stack y vss vss sg13_lv_nmos w=2u l=0.13u
.ends tspc

.subckt sense inp inn out vdd vss
XMinn diode inn tail vss sg13_lv_nmos w=2u l=0.13u
XMinp out inp tail vss sg13_lv_nmos w=2u l=0.13u
XMdiode diode diode vdd vdd sg13_lv_pmos w=4u l=0.13u
XMmirror out diode vdd vdd sg13_lv_pmos w=4u l=0.13u
XRtail tail vss vss rppd w=1u l=2u b=0
.ends sense

.subckt kinds a b clk ckp ckn out vdd vss
xnand a b n1 vdd vss nand2
xlatch n1 n1b ckp ckn lp ln vdd vss latch
xsense lp ln s1 vdd vss sense
xtspc clk s1 out vdd vss tspc
XMinvp n1b n1 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMinvn n1b n1 vss vss sg13_lv_nmos w=1u l=0.13u
XCcouple out far cap_cmim w=5u l=5u
Cwout out vss 2f
.ends kinds
