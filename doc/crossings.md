# Crossing runs

The corners of the sign-off run keep process, supply and temperature together. The specification's
ranges also allow slow silicon at -40 °C (cold) and fast silicon at 125 °C with 1.14 V (hot), with
passives at the corner's own side. Each block's shortest bench was run once at these two crossings,
outside CI, with `signoff sim signoff/pll.toml BENCH --corner slow --at temp=-40` and
`--corner fast --at temp=125 --at vdd=1.14`. `make crossings` repeats them. Every figure is from the
schematic, except the model rows, which come from the model fed by schematic block runs (jitter is
an estimate from device noise). The runs were made on 2026-12-20 on the working tree while the blocks were being revised, on the final
circuits of each block unless the table says otherwise.

The tables below are in the order the runs were made. The section on the landed circuits holds the
pump and loop figures of 10acdec, and the last section the model figures at both crossings on
7d4889f. The osc, start, divider, buffer and cal rows are from the circuits before the detector
took its input stages and its larger timing path, the pump's gated drivers became single
multi-finger devices and the divider took its fb and tap drivers; they have not been run again
since. The model bench at fast with 125 °C and 1.14 V used to stop on the DC sweep of the divider's
held stage at clk1, and it finishes since each such sweep holds the outputs of the stages that it
drives.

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
| model | Bandwidth N = 24, 25 | not finished (see below) | 2.75, 2.73 MHz | 1.95 to 4.05 MHz |
| model | Phase margin N = 24, 25 | not finished (see below) | 57.4°, 57.4° | ≥ 55° |
| model | Reference spur | not finished (see below) | -81.3 dBc | ≤ -45 dBc |
| model | Cold start to 100 ppm | not finished (see below) | 30.1 µs | ≤ 50 µs |
| model | Jitter, estimate from device noise | not finished (see below) | 0.80 ps | ≤ 1.5 ps |
| loop | Lock, last 50 cycles of the settling run | 35.1 ps | 22.0 ps | ≤ 40 ps |
| loop | Counts, first correction (transistor runs) | 0, right | 0, right | 0, right |
| loop | Model against transistors | 9.0 % | 11.6 % | ≤ 20 % |
| loop | Clock swing, duty | **0, 0** (at a rail) | 105.0 %, 51.1 % | ≥ 90 %, 45 to 55 % |

The osc crossings were run before the last ladder change of the array, which lowered the second
tracking tap. The cal crossings were run with the pump before its cascode switches, except the
forced vctrl error at slow and -40 °C, which was run again after the pump's middle force gate was
made three times wider (`signoff sim` of the cal bench at slow and -40 °C on commit 5a17cc8, counter
errors 0 again).

The model and loop benches were run at both crossings with the faster tuning path, on commit
ca582cf, except the loop bench at slow and -40 °C, which ran on 40ab3ee (ca582cf changes only the
first time step of the oscillator decks). At slow and -40 °C the model bench did not finish. Its oscillator, filter and pump runs gave
N = 24 at band 17 (0.529 V, 162 MHz/V, code 17) and N = 25 at band 11 (0.509 V, 180 MHz/V, code
15), but the .noise run of the converter's third stage, held at its trip point for the edge jitter,
found no operating point within 16 minutes and was stopped, so no model row has a figure there.
The loop bench at the same crossing locks (35.1 ps, settled phase -34.3 ps), with every count and
sign right and 9.0 % against the model, and its clock stays at a rail as at slow.

The misses are listed in the pending list with the corner rows that they share a cause with: the
pump's static phase at high temperature and low supply, the divider's first TSPC cell and the output
buffer at slow silicon. The model bench's hang at slow and -40 °C is listed on its own. The pump's
force_mid gate missed at slow and -40 °C, where both of its devices are near threshold at 0.60 V,
and was widened.

## Pump, cal and loop with the extracted tank

After the pump's switch rails and dump amplifier were changed, and its bench began to hold the fb
offset on every edge, the pump, cal and loop benches were run again at both crossings on commit
2535f39, with `tank_tuning` from its extraction in every bench that holds it (`signoff sim
signoff/pll.toml BENCH --corner slow --at temp=-40 --samples 0` and `--corner fast --at temp=125
--at vdd=1.14 --samples 0`). The pump and cal figures are from the schematic, and the loop's from
the schematic with `tank_tuning` extracted.

| Bench | Figure | Slow, -40 °C | Fast, 125 °C, 1.14 V | Limit |
|---|---|---|---|---|
| pump | Static phase, offset held, worst of codes 0, 16, 31 at 0.35, 0.60, 0.85 V | +38.0 ps | **+40.7 ps** | ±40 ps |
| pump | Static phase at codes 16 and 31 | -11.6 to +5.6 ps | -18.2 to -6.6 ps | ±40 ps |
| pump | Incremental gain about the trim's share, 0.45 to 0.75 V | -5.9 % | -9.7 % | ±5 % |
| pump | Smallest unit margin to saturation | -6.2 mV | -71.5 mV | ≥ 50 mV |
| cal | Counter errors | 0 | 0 | 0 |
| cal | Forced vctrl error | 4.34 mV | 0.48 mV | ≤ 10 mV |
| cal | Monitor trip points | 0.331, 0.809 V | 0.330, 0.808 V | printed |
| loop | Lock, last 50 cycles of the settling run | 20.5 ps | 16.0 ps | ≤ 40 ps |
| loop | Settled phase against the pump bench's zero at N = 25 | -11.3 ps | -5.9 ps | ±5 ps |
| loop | Counts, first correction (transistor runs) | 0, right | 0, right | 0, right |
| loop | Model against transistors | **21.9 %** | 4.4 % | ≤ 20 % |
| loop | Clock swing, duty | **0, 0** (at a rail) | 105.0 %, 51.1 % | ≥ 90 %, 45 to 55 % |

Both pump misses sit at code 0 and 0.85 V, where the dump node's offset from vctrl is largest and
the code's current is smallest. At slow and -40 °C the model agreement is 21.9 % against 9.0 % before
the change, set by the N = 24 run, which starts 47 ps below the settled phase and corrects 10 ps in
ten cycles. The loop's figures at these crossings are not rows, and the misses are listed in the
pending list with the rows that they share a cause with.

## Divider, buffer and loop with the new buffer and first TSPC cell

The divider, buffer and loop benches were run at both crossings on commit 95b68be, which holds the
CML-to-CMOS buffer, the first TSPC cell of its own and the faster converter, with `tank_tuning` from
its extraction in every bench that holds it (`signoff sim signoff/pll.toml BENCH --corner slow --at
temp=-40 --samples 0` and `--corner fast --at temp=125 --at vdd=1.14 --samples 0`). The buffer bench
drives the buffer from the tank's own waveform at the crossing for 30 ns.

| Bench | Figure | Slow, -40 °C | Fast, 125 °C, 1.14 V | Limit |
|---|---|---|---|---|
| divider | Miscounts, ratios 16 to 31 at the top frequency | 0 (6.942 GHz) | 0 (6.593 GHz) | 0 |
| divider | Miscounts after the stall, ratio 24 | 0 | 0 | 0 |
| divider | First cell's short clock phase at its clock pin | 121.5 ps | 140.8 ps | printed |
| divider | Power | 2.28 mW | 2.83 mW | printed |
| buffer | Output swing, duty cycle | 111.5 %, 50.0 % | 109.4 %, 51.0 % | ≥ 90 %, 45 to 55 % |
| buffer | Largest device voltage | 1.495 V | 1.263 V | ≤ 1.6 V |
| buffer | Power, tank load a side | 8.85 mW, 17.6 fF | 12.7 mW, 19.5 fF | printed |
| loop | Lock, last 50 cycles of the settling run | 21.2 ps | 15.1 ps | ≤ 40 ps |
| loop | Settled phase against the pump bench's zero at N = 25 | -11.8 ps | -6.0 ps | ±5 ps |
| loop | Counts, first correction (transistor runs) | 0, right | 0, right | 0, right |
| loop | Model against transistors | **21.1 %** | 6.5 % | ≤ 20 % |
| loop | Clock swing, duty | 109.8 %, 48.7 % | 109.2 %, 51.0 % | ≥ 90 %, 45 to 55 % |
| loop | Power at 6.25 GHz | 17.2 mW | 23.2 mW | ≤ 36 mW |

The divider's two stall miscounts at slow and -40 °C fall in the deliberate overspeed at 1.25 times
the top, and it counts right again once the input returns to 6.00 GHz. The clock now switches at
both crossings. The model agreement at slow and -40 °C stays just over 20 %, as before the buffer
change, and it is listed in the pending list.

## Oscillator, start, cal and model with the extracted tank

The osc (bands 0, 16 and 31), start and cal benches were run again at both crossings on commit
46f2f25, and the model bench on d7efed9, which drives the buffer's edge deck from the tank's own
waveform. Every bench holds `tank_tuning` from its extraction. With three bands the osc bench has no
band overlap figure.

| Bench | Figure | Slow, -40 °C | Fast, 125 °C, 1.14 V | Limit |
|---|---|---|---|---|
| osc (bands 0, 16, 31) | Lowest, highest frequency | 5.497, 6.898 GHz | 5.494, 6.552 GHz | ≤ 6.00, ≥ 6.25 GHz |
| osc (bands 0, 16, 31) | Gain ratio, segmented | 1.289 | 1.237 | ≤ 1.6 |
| osc (bands 0, 16, 31) | Gain ratio, single bias | 2.398 | 3.027 | printed |
| osc (bands 0, 16, 31) | Largest device voltage | 1.377 V | 1.279 V | ≤ 1.6 V |
| start | Amplitude after 50 ns, weakest band | 1.069 V | 1.082 V | ≥ 0.4 V |
| cal | Counter errors | 0 | 0 | 0 |
| cal | Forced vctrl error | 4.34 mV | 0.48 mV | ≤ 10 mV |
| cal | Monitor trip points | 0.331, 0.809 V | 0.330, 0.808 V | printed |
| model | Bandwidth N = 24, 25 | 2.79, 2.82 MHz | stopped (see below) | 1.95 to 4.05 MHz |
| model | Phase margin N = 24, 25 | 59.0°, 58.9° | stopped | ≥ 55° |
| model | Reference spur | -68.5 dBc | stopped | ≤ -45 dBc |
| model | Cold start to 100 ppm | 30.5 µs | stopped | ≤ 50 µs |
| model | Jitter, estimate from device noise | 1.30 ps | stopped | ≤ 1.5 ps |

The model bench now finishes at slow with -40 °C, where it used to hang on the converter's third
stage. Its jitter there is 1.30 ps (PFD 646 fs, divider 502 fs, buffer 67 fs). With the buffer
still driven by a 0.4 V sine, the same crossing found the buffer's output stopped and gave no
jitter, because the restored chain needs about 0.45 V a side at -40 °C. At fast with 125 °C and
1.14 V the model bench stops on the DC sweep of the converter's last stage, held from its third
stage for the divider's edge noise, which finds no operating point. That miss is listed in the
pending list.

## Pump and loop with the gated pump drivers

After each code group of the pump got its own gated driver stage, the pump and loop benches were run
again at both crossings on commit 15e695c (`signoff sim signoff/pll.toml BENCH --corner slow --at
temp=-40 --samples 0` and `--corner fast --at temp=125 --at vdd=1.14 --samples 0`, with
`OSC_BANDS=0,16,31` for the loop). The pump figures are from the schematic, and the loop's from the
schematic with `tank_tuning` extracted.

| Bench | Figure | Slow, -40 °C | Fast, 125 °C, 1.14 V | Limit |
|---|---|---|---|---|
| pump | Static phase, offset held, codes 0, 16, 31 at 0.35, 0.60, 0.85 V | -9.3 to +5.3 ps | -12.8 to -2.0 ps | ±40 ps |
| pump | Incremental gain about the trim's share, 0.45 to 0.75 V and window | +7.0 %, -10.5 % | -7.3 %, -17.0 % | ±5 %, ±10 % |
| pump | Smallest unit margin to saturation | -6.2 mV | -71.6 mV | ≥ 50 mV |
| pump | Dump node's offset from vctrl at 0.35 and 0.85 V, codes 0 and 31 | +4.8 to +5.0, -9.2 to -12.0 mV | +10.8 to +11.7, -2.5 to -10.0 mV | printed |
| loop | Lock, last 50 cycles of the settling run | 19.1 ps | 12.5 ps | ≤ 40 ps |
| loop | Settled phase against the pump bench's zero at N = 25 | -13.1 ps | -6.7 ps | ±5 ps |
| loop | Counts, first correction (transistor runs) | 0, right | 0, right | 0, right |
| loop | Model against transistors | **24.0 %** | 4.6 % | ≤ 20 % |
| loop | Clock swing, duty | 110.1 %, 49.0 % | 109.2 %, 51.0 % | ≥ 90 %, 45 to 55 % |
| loop | Power at 6.25 GHz | 17.2 mW | 23.2 mW | ≤ 36 mW |

At fast and 125 °C the nine zeros keep one sign. At slow and -40 °C the zeros at codes 16 and 31
and 0.85 V turn positive (+1.5 and +5.3 ps) while code 0 at 0.35 V sits at -9.3 ps, so neither one
sign nor ±6 ps holds there. The crossing misses of the old pump, +38.0 and +40.7 ps at code 0 and
0.85 V, are gone. At slow and -40 °C the model agreement reads 24.0 % against 21.1 % with the shared
drivers (95b68be), set again by the N = 24 run (11.96 % at N = 25), and stays listed in the pending
list.

## Pump, loop and model on the landed circuits

The pump and loop benches were run at both crossings, and the model bench at slow with -40 °C, on
the circuits of commit 10acdec (the pump's first stages at four times, the detector's last stages
at twice), with `signoff sim signoff/pll.toml BENCH --corner slow --at temp=-40 --samples 0` and
`--corner fast --at temp=125 --at vdd=1.14 --samples 0`, every band in the loop's tuning. The pump
figures are from the schematic, and the loop's and model's from the schematic with `tank_tuning`
extracted; jitter is an estimate from device noise. On 6d92ee2's circuits these benches had stopped
at slow with -40 °C, because the pump's decks found no operating point there and ngspice's fallback
dropped their .ic lines (failure notes, section Pump and PFD); every pump deck now gives the
detector's floating nodes a start, and a run off its vctrl fails.

| Bench | Figure | Slow, -40 °C | Fast, 125 °C, 1.14 V | Limit |
|---|---|---|---|---|
| pump | Static phase, offset held, codes 0, 16, 31 at 0.35, 0.60, 0.85 V | -11.9 to -5.8 ps | -15.6 to -2.9 ps | ±40 ps |
| pump | Incremental gain about the trim's share, 0.45 to 0.75 V and window | +6.6 %, -6.6 % | +4.7 %, -13.1 % | ±5 %, ±10 % |
| pump | Smallest unit margin to saturation | -6.2 mV | -71.6 mV | ≥ 50 mV |
| pump | Dump node's offset from vctrl at 0.35 and 0.85 V, codes 0 and 31 | +4.8 to +5.0, -9.2 to -12.0 mV | +10.8 to +11.7, -2.5 to -10.0 mV | printed |
| loop | Lock, last 50 cycles of the settling run | 11.9 ps | 7.7 ps | ≤ 40 ps |
| loop | Settled phase against the pump bench's zero | -2.9 ps | -0.3 ps | ±5 ps |
| loop | Counts, first correction (transistor runs) | 0, right | 0, right | 0, right |
| loop | Model against transistors | 12.5 % | 15.4 % | ≤ 20 % |
| loop | Clock swing, duty | 110.7 %, 49.0 % | 109.2 %, 51.0 % | ≥ 90 %, 45 to 55 % |
| loop | Power at 6.25 GHz | 17.5 mW | 23.5 mW | ≤ 36 mW |
| model | Bandwidth N = 24, 25 | 2.89, 2.91 MHz | not finished | 1.95 to 4.05 MHz |
| model | Phase margin N = 24, 25 | 58.9°, 58.8° | not finished | ≥ 55° |
| model | Reference spur | -81.0 dBc | not finished | ≤ -45 dBc |
| model | Cold start to 100 ppm | 30.4 µs | not finished | ≤ 50 µs |
| model | Jitter, estimate from device noise | 1.07 ps | not finished | ≤ 1.5 ps |

The model bench was not run at fast with 125 °C and 1.14 V on these circuits: on 6d92ee2's it
stopped on the DC sweep of the divider's held stage at clk1, a part that 10acdec does not change.

With the detector's edges timed as they switch (846d84d, a change of the model bench alone), the
model bench at slow with -40 °C was run again (`signoff sim signoff/pll.toml model --corner slow
--at temp=-40 --samples 0`, schematic with `tank_tuning` extracted): bandwidths 2.89 and 2.91 MHz,
margins 58.9° and 58.8°, spur -81.0 dBc and cold start 30.4 µs as before, and the jitter 1.02 ps
against 1.07 ps, with a PFD term of 121 fs, the pump bias 857 fs and the divider 508 fs (estimate
from device noise). It was not run at fast with 125 °C and 1.14 V.

## Model at both crossings

The model bench was run at both crossings on commit 7d4889f with the change to
`benches/model.py` that a41c25c commits, one crossing after the other, with `signoff sim signoff/pll.toml model --corner
fast --at temp=125 --at vdd=1.14 --samples 0` and `--corner slow --at temp=-40 --samples 0`. The
figures come from the model fed by schematic block runs with `tank_tuning` extracted, and the jitter
is an estimate from device noise. The loop's transistor deck (bench `loop`) was not run again.

Before the change the bench stopped at fast with 125 °C and 1.14 V. For the divider's edge term
each CMOS stage on the timing path is swept at DC for its trip point, and the sweep of the stage at
clk1 carried the whole divider with it. At 0.46 V on the converter's third stage, while clk1 was
still near 1.10 V, the first TSPC cell's floating nodes, the TSPC chain behind it and the modulus
feedback into the CML cell changed state together, and ngspice found no operating point there from
either direction of the sweep ("trouble with node inp"). The swept stage reaches those stages
through their gates alone, so a sweep now holds the outputs of the stages that it drives at the
rail nearer their median in the block's transient. Nodes that a resistor joins to the swept stage
stay free. The noise runs at the trip points still hold the whole block free, with its real loads.

| Figure | Slow, -40 °C | Fast, 125 °C, 1.14 V | Limit or budget |
|---|---|---|---|
| Bandwidth N = 24, 25 | 2.89, 2.91 MHz | 2.87, 2.87 MHz | 1.95 to 4.05 MHz |
| Closed-loop -3 dB bandwidth N = 24, 25 | 4.74, 4.77 MHz | 4.64, 4.65 MHz | printed |
| Phase margin N = 24, 25 | 58.9°, 58.8° | 57.3°, 57.3° | ≥ 55° |
| Lock band, pump code N = 24 | band 18, code 17 | band 14, code 20 | printed |
| Lock band, pump code N = 25 | band 12, code 15 | band 7, code 18 | printed |
| Oscillator gain N = 24, 25 | 164.8, 187.6 MHz/V | 144.5, 161.9 MHz/V | printed |
| Reference spur | -81.0 dBc | -75.2 dBc | ≤ -45 dBc |
| Cold start to 100 ppm | 30.4 µs | 30.0 µs | ≤ 50 µs |
| Jitter, sampler clock (estimate from device noise) | 1.020 ps (N = 24) | 0.586 ps (N = 25) | ≤ 1.5 ps, 1.2 ps stretch |
| Term: oscillator | 53 fs | 68 fs | 300 fs |
| Term: pump bias and units | 857 fs | 320 fs | 300 fs |
| Term: filter R, varactor bias | 39, 151 fs | 44, 156 fs | 250 fs together |
| Term: PFD | 121 fs | 103 fs | 400 fs |
| Term: divider | 508 fs | 443 fs | 400 fs |
| Term: buffer | 67 fs | 49 fs | 300 fs |
| Edge jitter of PFD, divider, buffer | 292, 806, 110 fs | 255, 816, 96 fs | printed |

Every row that the model bench measures is met at both crossings. The jitter and its terms are
those of the worse ratio. At slow with -40 °C the controller's cold start trimmed code 17 at N = 24,
where the model's count gives 16, and the bandwidth and margin are taken at the controller's code.
The pump bias and divider terms are over their budgets at both crossings, and the pump bias term
alone is 857 fs at the cold one. As at the sign-off corners, the divider's term leaves out the TSPC
clock-to-q arcs, which have no DC point.

At slow with -40 °C every figure and stage line is the one that the run on 846d84d in the section
above gave, except the detector's: its edges moved by up to 0.1 fs, its edge jitter from 292.55 to
292.48 fs and its term from 120.51 to 120.50 fs. The detector's edges are timed as they switch and
take no DC sweep, so the change does not reach them, and the run on 846d84d predates the changes to
their timing in 5641730 and e199a9a. The model bench at fast, typ and slow was also run once each
with the change (`signoff sim signoff/pll.toml model --corner fast --samples 0` and so on), and
every printed figure and stage line equals that of the CI run on 9ae4288 at the same corner. A scratch
sweep of the failing stage with a 1 mV step and the whole divider free put its trip within 3 µV of
the held sweep's.

## The regulator at the crossings

At slow with -40 °C the regulator asks for more than the 1.14 V supply and runs in dropout, with
the rail at 1.12 V and the oscillator's average current of 3.8 mA (start bench's settled state).
Started from a rail preset 20 mV lower, the slowest band reaches 1.02 V of differential amplitude
after 50 ns (start bench, clean-clone CI run on 7c5e979 and signoff sim on c4b8ca5's regulator,
schematic with tank_tuning extracted). The reg bench stops there, because in dropout the loop gain
has no unity crossing (`signoff sim` on the regulator with the floor clamp, which is off at that
crossing).

At fast with 125 °C and 1.14 V the replica alone put the rail at 0.647 V, where bands 23 to 31 did
not start from rest. The floor clamp now holds it at 0.747 V (reg bench), every band starts within
12 ns and the start bench's weakest band reaches 0.48 V (osc_hot and start benches, clean-clone CI run
on 08b36d5,
schematic with tank_tuning extracted). The osc_hot, start and reg benches are rows at that crossing
now. The other benches, the model bench among them, were not run at either crossing on the
regulated rail, so the figures of the sections above belong to the oscillator on vdd.

## Pump with the up pulse balanced

After the upb first inverter's pull-down went from 2 to 2.8 µm (9a7bb34), the pump's static phase
deck alone was run at both crossings on that commit's circuits (`signoff sim signoff/pll.toml pump_static --corner slow --at temp=-40
--samples 0` and `--corner fast --at temp=125 --at vdd=1.14 --samples 0`, schematic). The other
benches were not run at the crossings on this circuit.

| Bench | Figure | Slow, -40 °C | Fast, 125 °C, 1.14 V | Limit |
|---|---|---|---|---|
| pump_static | Nine zeros, codes 0, 16, 31 at 0.35, 0.60, 0.85 V, offset held | +3.5 to +10.5 ps | -6.0 to +7.5 ps | ±40 ps |
