* Oscillator regulator

.subckt regulator vdd en bypass vosc vss

* Replica of one core half, one finger of each pair
* Fed from the rail through Rfeed, so that it needs no current reference of its own and
* follows neither vdd nor the bias generator. Rfeed and the divider set about 9 uA.
XMrn nbias nbias vss vss sg13_lv_nmos w=4u l=0.3u ng=2 as=1.02p ad=0.68p ps=7.36u pd=3.68u
XMrp nbias nbias rep rep sg13_lv_pmos w=6u l=0.2u ng=2 as=1.53p ad=1.02p ps=10.4u pd=5.36u
XRfeed vosc rep vss rppd w=1u l=62u b=0

* Reference filter, 1 Mohm and 17 pF
XRfilt rep ref vss rppd w=0.5u l=1900u b=0
XCfilt1 ref vss cap_cmim w=75u l=75u
XCfilt2 ref vss cap_cmim w=75u l=75u

* Fast start
* The switch shorts the filter for about 3 us after en rises, so that the reference
* follows the replica while the rail comes up.
XMfast rep hold ref vosc sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRdelay en delay vss rppd w=0.5u l=1000u b=0
XCdelay delay vss cap_cmim w=75u l=75u
XMh1p holdb delay vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMh1n holdb delay vss vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMh2p hold holdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMh2n hold holdb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Rail divider
* Ctop carries the divider above about 100 kHz, which keeps its resistors' noise off the rail.
XRtop vosc fb vss rppd w=0.5u l=279u b=0
XRbot fb vss vss rppd w=0.5u l=1674u b=0
XCtop1 vosc fb cap_cmim w=60u l=60u
XCtop2 vosc fb cap_cmim w=60u l=60u

* Fast path
* The pass device mirrors the load on the reference side of the pair, 50 to 1, so its gate
* follows vdd and the loop has no slow node. 3000 um keeps the pass device in weak
* inversion at the heaviest band's current, where its saturation voltage is lowest.
XMt1 tail1 nbias ton vss sg13_lv_nmos w=80u l=0.3u ng=16 as=9.4p ad=8.4p ps=51.6u pd=44.2u
XMt1s ton bypassb vss vss sg13_lv_nmos w=80u l=0.13u ng=16 as=9.4p ad=8.4p ps=51.6u pd=44.2u
XMa1 d1 fb tail1 vss sg13_lv_nmos w=40u l=0.5u ng=8 as=9.4p ad=8.4p ps=51.6u pd=44.2u
XMa2 gate trim tail1 vss sg13_lv_nmos w=40u l=0.5u ng=8 as=9.4p ad=8.4p ps=51.6u pd=44.2u
XMd1 d1 d1 vdd vdd sg13_lv_pmos w=86u l=0.13u ng=8 as=19p ad=17p ps=110u pd=95u
XMd gate gate dsrc vdd sg13_lv_pmos w=86u l=0.13u ng=8 as=19p ad=17p ps=110u pd=95u
XMds dsrc bypass vdd vdd sg13_lv_pmos w=86u l=0.13u ng=8 as=19p ad=17p ps=110u pd=95u
XMpass vosc gate vdd vdd sg13_lv_pmos w=3000u l=0.13u ng=300 as=540p ad=510p ps=3660u pd=3360u

* Integrator
* It moves the fast pair's other input until the divided rail equals the reference, which
* gives the loop its DC gain. Its 2 uA and 34 pF put its crossing near 100 kHz.
XMt2 tail2 nbias ton2 vss sg13_lv_nmos w=0.8u l=0.3u ng=1 as=0.14p ad=0.14p ps=1.48u pd=1.48u
XMt2s ton2 bypassb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMi1 i1 ref tail2 vss sg13_lv_nmos w=8u l=4u ng=2 as=2.04p ad=1.36p ps=13.4u pd=6.68u
XMi2 trim fb tail2 vss sg13_lv_nmos w=8u l=4u ng=2 as=2.04p ad=1.36p ps=13.4u pd=6.68u
XMi3 i1 i1 vdd vdd sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMi4 trim i1 vdd vdd sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCint1 trim vss cap_cmim w=75u l=75u
XCint2 trim vss cap_cmim w=75u l=75u
XCint3 trim vss cap_cmim w=75u l=75u
XCint4 trim vss cap_cmim w=75u l=75u

* Start-up and enable
* The weak pull-down opens the pass device while the replica, and with it every tail, is
* still dead at vosc = 0.
XMstart gate en vss vss sg13_lv_nmos w=0.3u l=10u ng=1 as=0.1p ad=0.1p ps=1.3u pd=1.3u
XMoff gate en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMtrimoff trim enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMenp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMenn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Bypass
XMbyp bypassb bypass vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMbyn bypassb bypass vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMpull gate bypass pmid vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMpull2 pmid en vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Decoupling on the core, 600 pF
XCdec vosc vss cap_cmim w=75u l=75u m=71

.ends regulator
