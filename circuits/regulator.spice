* Oscillator regulator

.subckt regulator vdd en bypass vosc vss

* Copy one core half
* The replica runs from the rail through Rfeed, about 8 uA, so that the reference follows the
* core's threshold sum and neither vdd nor a bias generator. The divider puts the rail at 1.24
* times the replica: 0.93 V at slow, which leaves the pass device its saturation voltage plus
* 50 mV, and above the supply at slow and -40 C, where the core needs its dropout rail to start.
* Where the threshold sum is low, the floor below holds the rail up instead.
XMrn nbias nbias vss vss sg13_lv_nmos w=4u l=0.3u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u
XMrp nbias nbias rep rep sg13_lv_pmos w=6u l=0.2u ng=2 as=2.04p ad=1.02p ps=13.4u pd=6.68u
XRfeed vosc rep vss rppd w=1u l=90.6u b=0

* Filter the reference
* ref drives the fast preamp directly, so its 2 Mohm and 34 pF set the reference noise above
* 2 kHz. The switch shorts the filter while hold is low.
XRfilt rep ref vss rppd w=0.5u l=3846u b=0
XCfilt ref vss cap_cmim w=75u l=75u m=4
XMfast rep hold ref vosc sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u

* Time the hold
* hold stays low for 4 to 6.3 us after en rises (fast to slow).
XRdelay en delay vss rppd w=0.5u l=2400u b=0
XCdelay delay vss cap_cmim w=75u l=75u
XMh1p holdb delay vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMh1n holdb delay vss vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMh2p hold holdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMh2n hold holdb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Time the early phase
* early is high for the first 1.2 to 1.8 us. It turns the pass device fully on and the gate driver
* off, so that the reference filter charges from a high rail instead of creeping up behind it.
XRpre en early_delay vss rppd w=0.5u l=700u b=0
XCpre early_delay vss cap_cmim w=75u l=75u
XMer1p early early_delay vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMer1n early early_delay vss vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMer2p earlyb early vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMer2n earlyb early vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Generate the bias
* A constant-gm cell of 6 uA, so that the pair transconductances and the loop's crossing move
* little with temperature. The kick branch starts it and then carries 1 to 2 uA. Its capacitor
* keeps the edge of en from pulling kick below vss.
XMqe bias_supply enb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMq3 bias_mirror bias_mirror bias_supply vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMq4 bias bias_mirror bias_supply vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMq1 bias bias vss vss sg13_lv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMq2 bias_mirror bias bias_degen vss sg13_lv_nmos w=64u l=1u ng=8 as=13.6p ad=10.9p ps=83.4u pd=66.7u
XRq bias_degen vss vss rppd w=1u l=54u b=0
XMke kick_supply enb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XCkick kick vss cap_cmim w=10u l=10u
XMk1 kick vss kick_supply vdd sg13_lv_pmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMk2 kick bias vss vss sg13_lv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMk3 bias_mirror kick vss vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Filter the tail bias
* The 19 kHz filter keeps the bias cell's noise off the tails. It is shorted while hold is low.
XRbf bias tail_bias vss rppd w=0.5u l=1923u b=0
XCbf tail_bias vss cap_cmim w=75u l=75u
XMbs bias holdb tail_bias vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Generate the floor
* A second constant-gm cell, whose current times an rppd rises with temperature as the mobility
* falls, while the replica falls with the thresholds. At fast process and 125 C the replica alone
* put the rail at 0.65 V, where the bands with most capacitance did not start. The floor holds it
* at 0.75 V there and at 0.84 V at typical process and 125 C. At slow it lies 0.11 V under rep,
* and at typ and fast 0.3 V and more, so the clamp below stays off and the rail follows the
* replica. The cell runs from the rail, because from vdd its current moved 42 %/V.
XMf3 floor_mirror floor_mirror vosc vosc sg13_lv_pmos w=16u l=2u ng=2 as=5.44p ad=2.72p ps=33.4u pd=16.7u
XMf4 floor_bias floor_mirror vosc vosc sg13_lv_pmos w=16u l=2u ng=2 as=5.44p ad=2.72p ps=33.4u pd=16.7u
XMf1 floor_bias floor_bias vss vss sg13_lv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMf2 floor_mirror floor_bias floor_degen vss sg13_lv_nmos w=64u l=1u ng=8 as=13.6p ad=10.9p ps=83.4u pd=66.7u
XRfq floor_degen vss vss rppd w=1u l=54u b=0
XMf5 floor floor_mirror vosc vosc sg13_lv_pmos w=32u l=2u ng=4 as=8.16p ad=5.44p ps=50.1u pd=33.4u
XRfloor floor vss vss rppd w=1u l=166u b=0

* Start the floor cell
* floor_kick stays high while the cell carries nothing and pulls its mirror on.
XMfku floor_kick vss vosc vosc sg13_lv_pmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMfkd floor_kick floor_bias vss vss sg13_lv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMfks floor_mirror floor_kick vss vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Hold the replica above the floor
* Where rep falls below the floor, the comparator turns XMclamp on, which feeds rep until it sits
* at the floor, so the reference and the rail follow the floor there. Elsewhere clamp_gate sits at
* the rail and XMclamp is off, and rep carries no extra current. XCcomp gives the clamp loop its
* dominant pole at clamp_gate, below the pole of the rep node.
XMct clamp_tail floor_bias vss vss sg13_lv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMca clamp_gate floor clamp_tail vss sg13_lv_nmos w=40u l=1u ng=4 as=8.5p ad=6.8p ps=54u pd=41u
XMcb clamp_diode rep clamp_tail vss sg13_lv_nmos w=40u l=1u ng=4 as=8.5p ad=6.8p ps=54u pd=41u
XMcm clamp_diode clamp_diode vosc vosc sg13_lv_pmos w=16u l=1u ng=2 as=5.44p ad=2.72p ps=33.4u pd=16.7u
XMco clamp_gate clamp_diode vosc vosc sg13_lv_pmos w=16u l=1u ng=2 as=5.44p ad=2.72p ps=33.4u pd=16.7u
XMclamp rep clamp_gate vosc vosc sg13_lv_pmos w=8u l=0.5u ng=2 as=2.72p ad=1.36p ps=17.4u pd=8.68u
XCcomp clamp_gate vosc cap_cmim w=26u l=26u

* Divide the rail
* k = 0.807. Cbot is trimmed with the pair's gate capacitance on fb so that the capacitive ratio
* equals the resistive one. Its resistors settle over tens of microseconds, so a 1 um error in
* Cbot's length moves the rail by about 4 mV at the end of the start.
XRtop vosc fb vss rppd w=0.5u l=1203u b=0
XRbot fb vss vss rppd w=0.5u l=5022u b=0
XCtop vosc fb cap_cmim w=75u l=75u m=9
XCbot fb vss cap_cmim w=75u l=51u m=3

* Amplify fb against ref
* The pair runs in weak inversion at 60 to 70 uA a side and its loads give a gain of 4.5 to 6.5,
* so that the driver's and the mirror diode's noise count divided by that gain.
XMt1 pre_tail tail_bias pre_tail_sw vss sg13_lv_nmos w=132u l=1u ng=14 as=25.6p ad=22.4p ps=156u pd=137u
XMt1s pre_tail_sw bypassb vss vss sg13_lv_nmos w=64u l=0.13u ng=8 as=13.6p ad=10.9p ps=83.4u pd=66.7u
XMa1 pre_fb fb pre_tail vss sg13_lv_nmos w=320u l=1u ng=32 as=57.8p ad=54.4p ps=352u pd=331u
XMa2 pre_ref ref pre_tail vss sg13_lv_nmos w=320u l=1u ng=32 as=57.8p ad=54.4p ps=352u pd=331u
XRla vdd pre_fb vss rppd w=2u l=34u b=0
XRlb vdd pre_ref vss rppd w=2u l=34u b=0

* Drive the pass gate
* The pass device mirrors XMd at 50 to 1, so its gate follows vdd. XMm2 is 1.5 times XMm1: the
* balanced driver then feeds about 15 uA into the gate node, which XMinject sinks on top of the
* load's share, so that XMinject never runs near cut-off, where its gain and the integrator's
* speed collapse. 4800 um keeps the pass device
* in weak inversion at the heaviest band's current, where its saturation voltage is lowest.
* XMms opens the mirror in bypass, where the driver's pair would otherwise conduct backwards into
* the gate node and hold it off vss.
XMt2 drive_tail tail_bias drive_tail_sw vss sg13_lv_nmos w=125u l=1u ng=13 as=22.9p ad=22.9p ps=139u pd=139u
XMt2s drive_tail_sw bypassb drive_tail_en vss sg13_lv_nmos w=32u l=0.13u ng=4 as=8.16p ad=5.44p ps=50u pd=33.4u
XMt2w drive_tail_en earlyb vss vss sg13_lv_nmos w=32u l=0.13u ng=4 as=8.16p ad=5.44p ps=50u pd=33.4u
XMc1 mirror pre_ref drive_tail vss sg13_lv_nmos w=58u l=0.3u ng=6 as=13.1p ad=9.86p ps=80.1u pd=60u
XMc2 gate pre_fb drive_tail vss sg13_lv_nmos w=58u l=0.3u ng=6 as=13.1p ad=9.86p ps=80.1u pd=60u
XMm1 mirror mirror mirror_supply vdd sg13_lv_pmos w=45u l=1u ng=5 as=9.18p ad=9.18p ps=56u pd=56u
XMm2 gate mirror mirror_supply vdd sg13_lv_pmos w=67.5u l=1u ng=7 as=13.1p ad=13.1p ps=79.9u pd=79.9u
XMms mirror_supply bypass vdd vdd sg13_lv_pmos w=40u l=0.13u ng=4 as=8.5p ad=6.8p ps=54u pd=41u
XMd gate gate dsrc vdd sg13_lv_pmos w=96u l=0.13u ng=10 as=21.8p ad=16.3p ps=132u pd=99u
XMds dsrc bypass vdd vdd sg13_lv_pmos w=96u l=0.13u ng=10 as=21.8p ad=16.3p ps=132u pd=99u
XMpass vosc gate vdd vdd sg13_lv_pmos w=4800u l=0.13u ng=480 as=821p ad=816p ps=4990u pd=4960u

* Integrate fb against ref
* A Miller integrator whose output current adds to the gate node through XMinject. The boost
* devices raise its current about tenfold while hold is low, and the mirror grows with it so that
* its diode voltage and the integrator's offset stay the same when the boost ends.
XMt4 int_tail tail_bias int_tail_sw vss sg13_lv_nmos w=12u l=1u ng=2 as=4.08p ad=2.04p ps=25.4u pd=12.7u
XMt4h int_tail tail_bias int_boost_sw vss sg13_lv_nmos w=450u l=1u ng=45 as=78.2p ad=78.2p ps=476u pd=476u
XMt4s int_tail_sw bypassb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMt4hs int_boost_sw holdb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMi1 int_mirror fb int_tail vss sg13_lv_nmos w=80u l=2u ng=8 as=17p ad=13.6p ps=103u pd=82.7u
XMi2 int_first ref int_tail vss sg13_lv_nmos w=80u l=2u ng=8 as=17p ad=13.6p ps=103u pd=82.7u
XMi3 int_mirror int_mirror vdd vdd sg13_lv_pmos w=16u l=1u ng=2 as=5.44p ad=2.72p ps=33.4u pd=16.7u
XMi4 int_first int_mirror vdd vdd sg13_lv_pmos w=16u l=1u ng=2 as=5.44p ad=2.72p ps=33.4u pd=16.7u
XMi3h int_mirror int_mirror boost_diode_sw vdd sg13_lv_pmos w=528u l=1u ng=53 as=91.5p ad=91.5p ps=556u pd=556u
XMi4h int_first int_mirror boost_out_sw vdd sg13_lv_pmos w=528u l=1u ng=53 as=91.5p ad=91.5p ps=556u pd=556u
XMi3hs boost_diode_sw hold vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMi4hs boost_out_sw hold vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMi5 trim int_first vdd vdd sg13_lv_pmos w=26u l=1u ng=3 as=5.89p ad=5.89p ps=36u pd=36u
XMi6 trim tail_bias trim_sink_sw vss sg13_lv_nmos w=20u l=4u ng=2 as=6.8p ad=3.4p ps=41.4u pd=20.7u
XMi6s trim_sink_sw bypassb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRz trim int_zero vss rppd w=1u l=26u b=0
XCint int_zero int_first cap_cmim w=75u l=75u m=3
XMinject gate trim inject_source vss sg13_lv_nmos w=40u l=0.5u ng=4 as=10.2p ad=6.8p ps=62u pd=41.4u
XRinject inject_source inject_en vss rppd w=2u l=19u b=0
XMinject_en inject_en wakeb inject_en2 vss sg13_lv_nmos w=20u l=0.13u ng=2 as=6.8p ad=3.4p ps=41.4u pd=20.7u
XMinject_en2 inject_en2 earlyb vss vss sg13_lv_nmos w=20u l=0.13u ng=2 as=6.8p ad=3.4p ps=41.4u pd=20.7u

* Start the rail
* wake is high while the replica carries less than about 2 uA. The pull-down then turns the pass
* device on, and the injection waits with the integrator preset near its working point: int_first
* at the mirror's diode voltage, trim at a copy of XMinject carrying about 50 uA. The capacitor
* on wake absorbs the pass gate's fall through XMstart when en rises, which otherwise takes wake
* 0.4 V below vss.
XMwp wake vss wake_supply vdd sg13_lv_pmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMwe wake_supply enb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XCwake wake vss cap_cmim w=10u l=10u
XMwn wake nbias vss vss sg13_lv_nmos w=4u l=0.3u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u
XMstart gate wake pmid vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMstart2 gate early pmid vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMwip wakeb wake vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMwin wakeb wake vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMtrimset trim wake trim_preset vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMtrimset2 trim early trim_preset vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMpreset trim_preset trim_preset preset_source vss sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u
XRpreset preset_source vss vss rppd w=2u l=152u b=0
XMpreset_feed trim_preset bias_mirror bias_supply vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMintset int_first wakeb int_mirror vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMintset2 int_first earlyb int_mirror vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Decode enable and bypass
XMenp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMenn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMoff gate en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMtrimoff trim enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMtrimbyp trim bypass vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMbyp bypassb bypass vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMbyn bypassb bypass vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMpull gate bypass pmid vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMpull2 pmid en vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Decouple the core
* 600 pF of cap_cmim carries the core's 2f0 current. The 2 nF MOS capacitor takes an eighth of
* the area of the same cap_cmim and sets the loop's crossing at 10 to 25 MHz.
XCdec vosc vss cap_cmim w=75u l=75u m=71
XMcap vss vosc vss vss sg13_lv_nmos w=16000u l=10u ng=1600 as=2720p ad=2720p ps=16600u pd=16500u

.ends regulator
