* Differential coil

* The kit has no inductor model, so the plain L, R and C elements below are the coil
* model itself. The two halves are uncoupled 0.4 nH windings.
.subckt coil outp outn ct vss

* Windings, series R for Q = 10 at 6.1 GHz
L1 outp wp 0.4n
R1 wp ct 1.533
L2 ct wn 0.4n
R2 wn outn 1.533

* End capacitance
C1 outp vss 8f
C2 outn vss 8f

* Substrate loss under each end
Cs1 outp sp 10f
Rs1 sp vss 400
Cs2 outn sn 10f
Rs2 sn vss 400

.ends coil
