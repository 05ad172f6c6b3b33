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

PERFORMANCE_TABLE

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

BUFFER_NOTE
