* Three fingers that share nets but not all of them, or not their length
.subckt apart a b g1 g2 vss
X1 a g1 b vss sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X2 a g2 b vss sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X3 a g1 b vss sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.3u pre_layout=0
.ends apart
