Clean transistor deck
.subckt inv a y vdd vss
XM1 y a vss vss sg13_lv_nmos w=1u l=0.13u
XM2 y a vdd vdd sg13_lv_pmos w=2u
+ l=0.13u
Cwz y vss c={v(a)*1f}
Cwy y vss 2f
.ends inv
.subckt coil outp outn ct vss
L1 outp ct 0.4n
R1 ct mid 1.5
C1 outp vss 20f
.ends coil
Vdd vdd 0 1.2
Vin a 0 pulse(0 1.2 0 50p 50p 1n 2n)
Rsrc a in 50
Xinv in y vdd 0 inv
Cload y 0 150f
.control
* B sources here are analysis commands, never circuit elements
let b = v(y)
.endc
.end
