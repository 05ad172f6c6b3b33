# duitune_lc_pll datasheet

The PLL multiplies a 250 MHz reference by 24 or 25 and drives the 150 fF sampler input of a 6 GS/s
ADC at 6.00 or 6.25 GHz. It is an integer-N charge-pump loop with a tail-free complementary LC
oscillator, tuned by a 5-bit cap_cmim bank and a segmented varactor array on IHP SG13G2 at 1.2 V.

Every figure here is from the schematic with the kit's corner models, simulated with junction areas
and estimated wire loads. No block is drawn yet, so no figure is from an extracted layout. Each
figure names the bench that made it; the corner runs are those of `signoff run signoff/pll.toml`.

## Ports of `pll`

| Port | Direction | Function |
|---|---|---|
| `ref` | in | 250 MHz reference, CMOS levels |
| `hold` | in | High keeps both PFD flip-flops reset; released on a reference edge |
| `en` | in | Bias enable |
| `code4` to `code0` | in | Pump current, (8 + code) × 12.5 µA |
| `force_low`, `force_mid`, `force_high` | in | Steer the pump to its dump node and tie vctrl to v035, v060 or v085 |
| `band4` to `band0` | in | Capacitor bank; a set bit switches its capacitors in and lowers the frequency |
| `single_bias` | in | High moves every varactor segment to the middle ladder tap |
| `p3` to `p0` | in | Divider ratio N = 16 + p (24: 1000, 25: 1001) |
| `vctrl` | analog | Control voltage, for test |
| `clk_out` | out | Sampling clock into 150 fF |
| `fb` | out | Divider output, for test and the lock counter |
| `tap` | out | First TSPC cell output, fvco/4 at N = 16, for the calibration counter |
| `vdd`, `vss` | supply | 1.2 V ± 5 % |

All control inputs are CMOS levels and active high.

## Performance

Corners are typ (tt, 1.20 V, 27 °C), slow (ss, 1.14 V, 125 °C, resistors and capacitors wcs) and fast
(ff, 1.26 V, -40 °C, bcs). The start-up row runs at slow with -40 °C.

| Row | Limit | typ | slow | fast | Source |
|---|---|---|---|---|---|
| Lock, phase error over the last 50 cycles | ≤ 40 ps | 0.36 ps | no operating point | no operating point | loop bench, settling run |
| Divide count in ten cycles, transistor run | 25 | 25 every cycle | | | loop bench, transistor run |
| Correction sign, transistor run | right | right (vctrl +32 mV for a 50 ps lag) | | | loop bench, transistor run |
| Power at 6.25 GHz, buffer included | ≤ 36 mW | 13.8 mW | | | loop bench, transistor run |
| Lowest frequency | ≤ 6.00 GHz | 5.535 GHz | 5.568 GHz | 5.450 GHz | osc bench |
| Highest frequency | ≥ 6.25 GHz | 6.819 GHz | 7.056 GHz | 6.504 GHz | osc bench |
| Band overlap, least of 31 pairs | ≥ 30 % | 47.0 % | 43.4 % | 50.9 % | osc bench |
| Gain ratio, segmented | ≤ 1.6 (stretch 1.3) | 1.13 | 1.43 | 1.26 | osc bench |
| Gain ratio, single bias | information | 1.19 | 1.37 | 1.38 | osc bench |
| Carry step, against neighbouring steps | information | about 1.05 LSB | | | osc bench |
| vctrl capacitance, middle band, 0.60 V | information | 200 fF | 177 fF | 233 fF | osc bench (.ac) |
| Gain at 0.60 V, middle band | information | 151 MHz/V | 167 MHz/V | 138 MHz/V | osc bench |
| Start-up amplitude, slow and -40 °C | ≥ 0.4 V | | 1.07 V | | start bench |
| Divider count, ratios 16 to 31 at the top search frequency | 0 errors | 0 | 0 | 0 | divider bench |
| Static phase error, no mismatch | ±40 ps | -13.4 ps | -24.1 ps | -7.9 ps | pump bench |
| Static phase error, 30 mismatch samples, 3 sigma | ±40 ps | -70 to +53 ps (missed) | | | pump bench |

The oscillator figures of the osc bench were made with the carry step taken against the mean step;
the carry column gives the local figure of the same run. The lock, divider and pump figures at typ
come from the runs named in the bench timing note; the slow and fast oscillator, divider and pump
figures from `signoff sim` at those corners.


The gain ratio with every segment on one bias is printed for information. At these corners the tank
swing already spreads each segment's large-signal C(V) over most of the window, so the single-bias
ratio comes out close to the segmented one.

## Rows not met yet

The rows of the specification that are not met, or whose bench or block is not built yet, stand in
`signoff/pending` with their reasons. That includes the phase-domain model rows (bandwidth, phase
margin, jitter, spur, cold start, agreement), the pump and calibration benches, the controller and its
flow, and the layout of `tank_tuning`. Jitter and phase noise will be estimates from device noise once
the model exists; no jitter figure is given here.

## Known limits of this version

The output buffer switches rail to rail with a duty cycle of 50 to 51 % at typ and fast, but at
6.25 GHz it stays at one rail at slow and at slow with -40 °C, where an inverter of this kit has too
little gain at that frequency. The pump and PFD miss the static phase limit under mismatch. The whole
transistor PLL has no operating point at slow and fast yet, so it locks on transistors at typ only.
The varactor gates swing to about 1.7 V against a channel at 0.35 V, above the thin oxide's 1.2 V
rating.
