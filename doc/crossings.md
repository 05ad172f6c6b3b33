# Crossing runs

The corners of the sign-off run keep process, supply and temperature together. The specification's
ranges also allow slow silicon at -40 °C (cold) and fast silicon at 125 °C with 1.14 V (hot), with
passives at the corner's own side. Each block's shortest bench was run once at these two crossings,
outside CI, with `signoff sim signoff/pll.toml BENCH --corner slow --at temp=-40` and
`--corner fast --at temp=125 --at vdd=1.14`. `make crossings` repeats them. Every figure is from the
schematic. The runs were made on 2026-12-20 on the working tree while the blocks were being revised, on the final
circuits of each block unless the table says otherwise.

| Bench | Figure | Slow, -40 °C | Fast, 125 °C, 1.14 V | Limit |
|---|---|---|---|---|
| osc (bands 0, 16, 31) | Gain ratio, segmented | 1.24 | 1.24 | ≤ 1.6 |
| osc (bands 0, 16, 31) | Gain ratio, single bias | 2.78 | 3.54 | printed |
| osc (bands 0, 16, 31) | Largest device voltage | 1.35 V | 1.29 V | ≤ 1.6 V |
| osc (bands 0, 16, 31) | Lowest, highest frequency | 5.49, 6.88 GHz | 5.49, 6.54 GHz | ≤ 6.00, ≥ 6.25 GHz |
| start | Amplitude after 50 ns, weakest band | 1.07 V | 1.08 V | ≥ 0.4 V |
| pump | Static phase, worst of codes 0, 16, 31 at 0.35, 0.60, 0.85 V | +33.1 ps | **+62.6 ps** | ±40 ps |
| pump | Incremental gain, share of the pump unit | 0.76 to 0.93 | 0.71 to 0.93 | ±5 % about 0.86 |
| divider | Miscounts, ratios 16 to 31 at the top frequency | **32** (6.93 GHz) | 0 (6.58 GHz) | 0 |
| buffer | Output swing, duty cycle | **0, 0** (at a rail) | 105 %, 51.1 % | ≥ 90 %, 45 to 55 % |
| cal | Counter errors | 0 | 0 | 0 |
| cal | Forced vctrl error | 4.34 mV (14.0 mV before the wider middle gate) | 0.48 mV | ≤ 10 mV |
| cal | Monitor trip points | 0.331, 0.809 V | 0.330, 0.808 V | printed |

The osc crossings were run before the last ladder change of the array, which lowered the second
tracking tap. The cal crossings were run with the pump before its cascode switches, except the
forced vctrl error at slow and -40 °C, which was run again after the pump's middle force gate was
made three times wider (`signoff sim` of the cal bench at slow and -40 °C on commit 5a17cc8, counter errors 0 again). The model and the
loop bench were not run at the crossings.

The misses are listed in the pending list with the corner rows that they share a cause with: the
pump's static phase at high temperature and low supply, the divider's first TSPC cell and the output
buffer at slow silicon. The pump's force_mid gate missed at slow and -40 °C, where both of its
devices are near threshold at 0.60 V, and was widened.
