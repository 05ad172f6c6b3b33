* Sampling-clock PLL
.subckt pll ref hold en reg_en reg_bypass code4 code3 code2 code1 code0 force_low force_mid force_high
+ band4 band3 band2 band1 band0 single_bias p3 p2 p1 p0 select gate clear vctrl clk_out fb tap
+ clk125 count12 count11 count10 count9 count8 count7 count6 count5 count4 count3 count2 count1
+ count0 high low vdd vss

* references and currents
xbias en iref ibias_div ibias_buf v035 v060 v085 vdd vss bias

* phase detector and pump
xpfd ref fb hold up upb dn dnb vdd vss pfd
xcp up upb dn dnb code4 code3 code2 code1 code0 force_low force_mid force_high
+ v035 v060 v085 iref vctrl vdd vss charge_pump
xlf vctrl vss loop_filter

* oscillator on its own rail
xreg vdd reg_en reg_bypass vosc vss regulator
xvco outp outn vctrl band4 band3 band2 band1 band0 single_bias vosc vss vco

* feedback divider and output buffer
xdiv outp outn p3 p2 p1 p0 ibias_div fb tap vdd vss divider
xbuf outp outn ibias_buf clk_out vdd vss buffer

* calibration counter, controller clock and vctrl monitor
xcnt ref tap fb select gate clear clk125 count12 count11 count10 count9 count8
+ count7 count6 count5 count4 count3 count2 count1 count0 vdd vss counter
xmon vctrl v035 v085 clk125 high low vdd vss vctrl_monitor

* route estimates
* tank to divider and buffer, about 60 um of paired Metal5 each way
Cwoutp outp vss 6f
Cwoutn outn vss 6f
* pump and PFD sit beside each other, 20 um
Cwup up vss 2f
Cwupb upb vss 2f
Cwdn dn vss 2f
Cwdnb dnb vss 2f
* vctrl runs 100 um from the filter to the varactor array
Cwvctrl vctrl vss 10f
* fb returns 150 um from the divider to the PFD, and the tap 100 um to the counter
Cwfb fb vss 12f
Cwtap tap vss 8f
* clk125 runs 150 um to the controller
Cwclk125 clk125 vss 12f
* bias lines, 200 um each
Cwiref iref vss 15f
Cwibd ibias_div vss 15f
Cwibb ibias_buf vss 15f
.ends pll
