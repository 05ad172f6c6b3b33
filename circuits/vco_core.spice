* Oscillator core

.subckt vco_core outp outn vdd vss

* NMOS pair
* L of 0.3 um puts Vthn near 0.47 V at ss and -40 C, so that Vthn + |Vthp| stays
* near 0.98 V and the pair still starts on 1.14 V. It is also twice the minimum,
* which lowers the flicker noise that the pair up-converts.
XMN1 outp outn vss vss sg13_lv_nmos w=96u l=0.3u ng=48 as=18.84p ad=18.24p ps=118.8u pd=114.2u
XMN2 outn outp vss vss sg13_lv_nmos w=96u l=0.3u ng=48 as=18.84p ad=18.24p ps=118.8u pd=114.2u

* PMOS pair
* L of 0.2 um gave the most negative conductance per tank capacitance of the
* lengths that keep the threshold sum near 0.95 V. The widths are the largest that
* the 1.39 pF fixed tank capacitance allows. They give -9.8 mS differential at ss,
* 1.14 V and -40 C, a start-up gain of 2.0 to 3.4 from the slowest to the fastest band.
XMP1 outp outn vdd vdd sg13_lv_pmos w=146u l=0.2u ng=73 as=28.04p ad=28.04p ps=176u pd=176u
XMP2 outn outp vdd vdd sg13_lv_pmos w=146u l=0.2u ng=73 as=28.04p ad=28.04p ps=176u pd=176u

.ends vco_core
