* Two switch fingers in opposite orientation
.subckt sw ap an g vss
X1 an g ap vss sg13_lv_nmos ad=0.57p pd=3.38u as=0.57p ps=3.38u w=3u l=0.13u pre_layout=0
X2 ap g an vss sg13_lv_nmos ad=0.27p pd=1.6u as=0.3p ps=1.7u w=3u l=0.13u pre_layout=0
X3 ap b vss rppd l=58.11u w=0.5u b=0
C0 ap vss 2.5f
Cw1 ap an 0.66f
.ends sw
