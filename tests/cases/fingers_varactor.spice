* Four varactor fingers, the shared diffusion lumped on one
.subckt var vctrl g vss
X0 vctrl g vctrl vss sg13_lv_nmos ad=1.045p pd=5.88u as=43.8p ps=0.46456m w=5.5u l=0.3u pre_layout=0 rfmode=1
X1 vctrl g vctrl vss sg13_lv_nmos ad=1.045p pd=5.88u as=0 ps=0 w=5.5u l=0.3u pre_layout=0 rfmode=1
X2 vctrl g vctrl vss sg13_lv_nmos ad=1.045p pd=5.88u as=0 ps=0 w=5.5u l=0.3u pre_layout=0 rfmode=1
X3 vctrl g vctrl vss sg13_lv_nmos ad=1.87p pd=11.68u as=0 ps=0 w=5.5u l=0.3u pre_layout=0 rfmode=1
.ends var
