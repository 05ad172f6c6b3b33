* Oscillator regulator

.subckt regulator vdd en bypass vosc vss

* Replica and reference
* One finger of each core pair, fed from the rail through Rfeed, so that the reference follows
* the core's threshold sum and neither vdd nor the bias generator. The divider sets the rail
* 1.24 times the replica: 0.93 V at slow, which leaves the pass device its saturation voltage
* plus 50 mV, and above the supply at slow and -40 C, where the core needs its dropout rail.
* About 4 Mohm and 17 pF filter the replica's noise, and XMfast shorts the filter while hold is low.
XMrn nbias nbias vss vss sg13_lv_nmos w=4u l=0.3u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u
XMrp nbias nbias rep rep sg13_lv_pmos w=6u l=0.2u ng=2 as=2.04p ad=1.02p ps=13.4u pd=6.68u
XRfeed vosc rep vss rppd w=1u l=90u b=0
XRfilt rep ref vss rppd w=0.5u l=7692u b=0
XCfilt ref vss cap_cmim w=75u l=75u m=2
XMfast rep hold ref vosc sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u

* Hold timing
* About 1 Mohm and 8.4 pF keep hold low for several microseconds after en rises.
XRdelay en delay vss rppd w=0.5u l=2000u b=0
XCdelay delay vss cap_cmim w=75u l=75u
XMh1p holdb delay vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMh1n holdb delay vss vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMh2p hold holdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMh2n hold holdb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Bias
* Constant-gm current for the amplifier's tails, with its own start-up kick, filtered once hold rises.
XMqe qs enb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMq3 q2 q2 qs vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMq4 nb0 q2 qs vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMq1 nb0 nb0 vss vss sg13_lv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMq2 q2 nb0 rq vss sg13_lv_nmos w=64u l=1u ng=8 as=13.6p ad=10.9p ps=83.4u pd=66.7u
XRq rq vss vss rppd w=1u l=54u b=0
XMke ks enb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMk1 kick vss ks vdd sg13_lv_pmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMk2 kick nb0 vss vss sg13_lv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMk3 q2 kick vss vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XRbf nb0 nbf vss rppd w=0.5u l=1923u b=0
XCbf nbf vss cap_cmim w=75u l=75u
XMbs nb0 holdb nbf vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Divider
* The capacitors divide in the same ratio as the resistors and carry the divider above 100 kHz,
* which keeps the resistors' noise off the rail.
XRtop vosc fb vss rppd w=0.5u l=1216u b=0
XRbot fb vss vss rppd w=0.5u l=5022u b=0
XCtop vosc fb cap_cmim w=75u l=75u m=4
XCbot fb vss cap_cmim w=75u l=64u

* Preamp
* The wide long pair sets the rail's noise in the band of the PLL's loop.
XMt1 tail1 nbf t1s vss sg13_lv_nmos w=132u l=1u ng=14 as=25.6p ad=22.4p ps=156u pd=137u
XMt1s t1s bypassb vss vss sg13_lv_nmos w=64u l=0.13u ng=8 as=13.6p ad=10.9p ps=83.4u pd=66.7u
XMa1 pa fb tail1 vss sg13_lv_nmos w=320u l=1u ng=32 as=57.8p ad=54.4p ps=352u pd=331u
XMa2 pb ref tail1 vss sg13_lv_nmos w=320u l=1u ng=32 as=57.8p ad=54.4p ps=352u pd=331u
XRla vdd pa vss rppd w=2u l=34u b=0
XRlb vdd pb vss rppd w=2u l=34u b=0

* Gate driver
* The pass device mirrors XMd, 70 to 1, so its gate follows vdd and the loop has no slow node.
* 4800 um keeps it in weak inversion at the heaviest band's current at slow.
XMt2 tail2 nbf t2s vss sg13_lv_nmos w=86u l=1u ng=9 as=16.2p ad=16.2p ps=99u pd=99u
XMt2s t2s bypassb t2w vss sg13_lv_nmos w=32u l=0.13u ng=4 as=8.16p ad=5.44p ps=50u pd=33.4u
XMt2w t2w wakeb vss vss sg13_lv_nmos w=32u l=0.13u ng=4 as=8.16p ad=5.44p ps=50u pd=33.4u
XMc1 d1 pb tail2 vss sg13_lv_nmos w=40u l=0.3u ng=4 as=10.2p ad=6.8p ps=62u pd=41.4u
XMc2 gate pa tail2 vss sg13_lv_nmos w=40u l=0.3u ng=4 as=10.2p ad=6.8p ps=62u pd=41.4u
XMm1 d1 d1 vdd vdd sg13_lv_pmos w=32u l=1u ng=4 as=8.16p ad=5.44p ps=50u pd=33.4u
XMm2 gate d1 vdd vdd sg13_lv_pmos w=48u l=1u ng=5 as=9.79p ad=9.79p ps=59.6u pd=59.6u
XMd gate gate dsrc vdd sg13_lv_pmos w=69u l=0.13u ng=8 as=13.9p ad=13.9p ps=86u pd=86u
XMds dsrc bypass vdd vdd sg13_lv_pmos w=69u l=0.13u ng=8 as=13.9p ad=13.9p ps=86u pd=86u
XMpass vosc gate vdd vdd sg13_lv_pmos w=4800u l=0.13u ng=480 as=821p ad=816p ps=4990u pd=4960u

* Integrator
* It gives the loop its DC gain through XMe, which takes current from the pass gate.
* The high-current halves speed it up while hold is low.
XMt4 tail4 nbf t4s vss sg13_lv_nmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMt4h tail4 nbf t4h vss sg13_lv_nmos w=60u l=1u ng=6 as=13.6p ad=10.2p ps=82.7u pd=62u
XMt4s t4s bypassb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMt4hs t4h holdb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMi1 i1 fb tail4 vss sg13_lv_nmos w=40u l=2u ng=4 as=10.2p ad=6.8p ps=62u pd=41.4u
XMi2 int1 ref tail4 vss sg13_lv_nmos w=40u l=2u ng=4 as=10.2p ad=6.8p ps=62u pd=41.4u
XMi3 i1 i1 vdd vdd sg13_lv_pmos w=16u l=1u ng=2 as=5.44p ad=2.72p ps=33.4u pd=16.7u
XMi4 int1 i1 vdd vdd sg13_lv_pmos w=16u l=1u ng=2 as=5.44p ad=2.72p ps=33.4u pd=16.7u
XMi3h i1 i1 i3s vdd sg13_lv_pmos w=160u l=1u ng=16 as=30.6p ad=27.2p ps=186u pd=165u
XMi4h int1 i1 i4s vdd sg13_lv_pmos w=160u l=1u ng=16 as=30.6p ad=27.2p ps=186u pd=165u
XMi3hs i3s hold vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMi4hs i4s hold vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMi5 trim int1 vdd vdd sg13_lv_pmos w=15u l=0.5u ng=2 as=5.1p ad=2.55p ps=31.4u pd=15.7u
XMi6 trim nbf t6s vss sg13_lv_nmos w=20u l=4u ng=2 as=6.8p ad=3.4p ps=41.4u pd=20.7u
XMi6s t6s bypassb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRz trim zc vss rppd w=1u l=26u b=0
XCint zc int1 cap_cmim w=75u l=75u m=3
XMe gate trim esrc vss sg13_lv_nmos w=40u l=0.5u ng=4 as=10.2p ad=6.8p ps=62u pd=41.4u
XRe esrc eon vss rppd w=2u l=19u b=0
XMeon eon wakeb vss vss sg13_lv_nmos w=20u l=0.13u ng=2 as=6.8p ad=3.4p ps=41.4u pd=20.7u

* Start-up
* A second replica senses the rail. While it is dead, wake pulls the pass gate down and
* presets the integrator, so the rail cannot stay at 0 V.
XMwp wake vss wsrc vdd sg13_lv_pmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMwe wsrc enb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMsn nsense nsense vss vss sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsp nsense nsense srep srep sg13_lv_pmos w=1.5u l=0.2u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XRsf vosc srep vss rppd w=0.5u l=124u b=0
XMwn wake nsense vss vss sg13_lv_nmos w=4u l=0.3u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u
XMstart gate wake pmid vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMwip wakeb wake vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMwin wakeb wake vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMtw trim wake tpre vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMep tpre tpre epre vss sg13_lv_nmos w=40u l=0.5u ng=4 as=10.2p ad=6.8p ps=62u pd=41.4u
XRep epre vss vss rppd w=2u l=19u b=0
XMtq tpre q2 qs vdd sg13_lv_pmos w=12u l=2u ng=2 as=4.08p ad=2.04p ps=25.4u pd=12.7u
XMiw int1 wakeb i1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Enable and bypass
XMenp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMenn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMoff gate en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMtrimoff trim enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMtrimbyp trim bypass vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMbyp bypassb bypass vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMbyn bypassb bypass vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMpull gate bypass pmid vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMpull2 pmid en vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Decoupling
* 600 pF of cap_cmim and a long NMOS capacitor carry the core's 2f0 current and set the
* rail's impedance above the loop's crossing.
XCdec vosc vss cap_cmim w=75u l=75u m=71
XMcap vss vosc vss vss sg13_lv_nmos w=8000u l=10u ng=800 as=1.36e+03p ad=1.36e+03p ps=8.29e+03u pd=8.27e+03u

.ends regulator
