# duitune_lc_pll datasheet

The PLL multiplies a 250 MHz reference by 24 or 25 and drives the 150 fF sampler input of a 6 GS/s
ADC at 6.00 or 6.25 GHz. It is an integer-N charge-pump loop with a tail-free complementary LC
oscillator, tuned by a 5-bit cap_cmim bank and a segmented varactor array on IHP SG13G2 at 1.2 V. A
controller on the reference divided by two searches the band, trims the pump current to the measured
oscillator gain and watches lock.

Every analog figure here comes from the kit's corner models. The drawn block `tank_tuning` is simulated
from its extracted layout (capacitance only) in every bench that holds it, and the other blocks from
their schematics with junction areas and estimated wire loads. Bandwidth, phase margin, jitter, spur and cold start come from the phase-domain model, fed by
block simulations of the same corner; jitter and phase noise are estimates from device noise, with the
reference taken as noiseless.

The oscillator runs from its own rail `vosc`, made inside the block by a low-dropout regulator with
a PMOS pass device. Its reference is a replica of one core half, so the rail follows the core's
threshold sum: 0.993 V at typ, 0.931 V at slow and 0.974 V at fast, and in dropout at 1.11 V at slow
with -40 °C (reg and start benches, schematic with tank_tuning extracted, CI run on e810d21). Where
the threshold sum is low, a clamp holds the replica at a floor taken from a second constant-gm cell,
and the rail stays at 0.747 V at fast with 125 °C and 1.14 V and at 0.836 V at typ with 125 °C, so
that every band starts from rest there (reg and osc_hot benches, CI run on e810d21).
At typ, slow and fast the floor lies 0.11 V or more under the replica and the clamp is off. The
regulator rejects the supply by 2 to 5 mV/V at DC.
With `reg_bypass` set, the pass device is fully on and the rail follows vdd less its drop. The bit
takes effect at the next calibration, and the controller waits 750 clk125 cycles after `reg_en`
before the band search. The regulator draws 0.37 to 0.41 mA besides the oscillator's current.

## Ports of `pll`

| Port | Direction | Function |
|---|---|---|
| `ref` | in | 250 MHz reference, CMOS levels |
| `hold` | in | High keeps both PFD flip-flops reset; released on a reference edge |
| `en` | in | Bias enable |
| `reg_en` | in | Regulator enable; the controller raises it one clk125 cycle after `en` |
| `reg_bypass` | in | High turns the regulator's pass device fully on and its amplifier off |
| `code4` to `code0` | in | Pump current, (8 + code) pump units of iref/2 (12.5 µA nominal) |
| `force_low`, `force_mid`, `force_high` | in | Steer the pump to its dump node and tie vctrl to v035, v060 or v085 |
| `band4` to `band0` | in | Capacitor bank; a set bit switches its capacitors in and lowers the frequency |
| `single_bias` | in | High ties the lower varactor segments to one tap and the upper ones to another |
| `p3` to `p0` | in | Divider ratio N = 16 + p (24: 1000, 25: 1001) |
| `select` | in | Counter input: low counts the divider tap (fvco/4 at N = 16), high counts fb |
| `gate` | in | Count window, retimed to the counted clock inside the counter |
| `clear` | in | Clears the count |
| `vctrl` | analog | Control voltage, for test |
| `clk_out` | out | Sampling clock into 150 fF |
| `fb` | out | Divider output |
| `tap` | out | First TSPC cell output |
| `clk125` | out | Reference divided by two, the controller's clock |
| `count12` to `count0` | out | Counter value, read on clk125 after the window |
| `high`, `low` | out | vctrl above v085 or below v035, registered on clk125 |
| `vdd`, `vss` | supply | 1.2 V ± 5 %; the oscillator runs from its own regulated rail `vosc`, inside the block |

All control inputs are CMOS levels and active high. The controller `pll_controller` drives them. It
runs the calibration below by itself after reset and releases the loop about 33 µs later. Its ports,
the search and trim rules and the lock monitor are described in [the controller guide](registers.md),
from which the two tables are copied.

Release reset only once vdd has settled within 1.14 to 1.26 V. The regulator's settle time and the
cold-start time below hold for that start alone: the settle row was run with vdd applied at once,
`en` at once and `reg_en` one controller cycle later. A reset of 10 µs, or a release while vdd still
ramps, starts the band search on a rail far from its settled value, because the regulator's timers
and reference filter have not yet discharged or charged, and the band and the pump code are then
chosen for the wrong rail. Hold reset long enough for them to discharge. No restart or supply ramp
has been simulated here, so no minimum reset time is given.

<!-- controller: copied by doc/datasheet.py from the controller guide, do not edit by hand -->

The calibration sequence, in clk125 cycles of 8 ns:

| Step | Outputs | Cycles |
|---|---|---|
| Bias, regulator and rail settle | `bias_en` set, `reg_en` one cycle later, PFD held, vctrl at 0.60 V | 750 (`REG_WAIT`) from `reg_en` |
| Search settle | Band 16, divider at 16, tap counted | 125 |
| Five search steps | 32 cycles of settling, then a count over W = 128 | 5 × 166 |
| Trim at 0.35 V | `force_low`, 125 cycles of settling, count over W = `TRIM_WINDOW` | 1154 |
| Trim at 0.85 V | `force_high`, the same | 1154 |
| Trim division | Back to 0.60 V | about 20 |
| Release | 0.60 V held for 125 cycles at the final N, then the forces and the PFD hold drop on one edge | 125 |

The registers:

| Address | Register | Bits | Field | Access | Reset |
|---|---|---|---|---|---|
| 0 | control | 0 | start: writing 1 reruns calibration (or the manual release); reads 0 | write | 0 |
| | | 1 | single_bias | read/write | 0 |
| | | 2 | manual | read/write | 0 |
| | | 7:4 | ratio, N - 16 | read/write | 8 (N = 24) |
| 1 | band | 4:0 | band in use; writable only with manual set | read/write | 16 |
| 2 | pump | 4:0 | pump code in use; writable only with manual set | read/write | 16 |
| 3 | status | 0 | locked | read | 0 |
| | | 1 | cal_done | read | 0 |
| | | 2 | cal_fail | read | 0 |
| | | 3 | busy | read | 1 |
| | | 4 | gain falling (frequency falls as vctrl rises) | read | 0 |
| 4 | supply | 0 | reg_bypass: the regulator's pass device fully on and its amplifier off, taken at the next start | read/write | 0 |
<!-- end of copied controller tables -->

The controller's layout from the kit's stock OpenROAD flow is described in
[the controller layout](flow.md).

## Performance

Corners are typ (tt, 1.20 V, 27 °C), slow (ss, 1.14 V, 125 °C, resistors and capacitors wcs) and fast
(ff, 1.26 V, -40 °C, bcs). The start-up row runs at slow with -40 °C, and the static phase row under
mismatch runs 30 fixed-seed samples at typ, slow and fast. The table is generated from the named sign-off run; a cell
is empty where the row does not run at that corner. Where the run's table of values has no line for a
row, because one of its corners gave no value, each corner's figure is read from that corner's bench
log, the Source column says so, and a cell reads "no value" where the log printed none and "no log"
where the bench did not run. "Source" names the bench, and whether its figure comes from the
schematic, the extracted layout or the model. The quadrature output's rows read "no log" or "no
value" because that block and its bench are not built yet, and they stand in the pending list.

<!-- rows: generated by doc/datasheet.py, do not edit by hand -->

Configuration `pll`, the clean-clone CI run of 2026-12-25 on commit e810d21:

| Row | Limit | Unit | typ | slow | fast | Other | Source |
|---|---|---|---|---|---|---|---|
| Lowest frequency reached, every band within 0.35-0.85 V | ≤ 6 | GHz | 5.472 | 5.488 | 5.485 |  | osc bench, schematic with tank_tuning extracted |
| Highest frequency reached, every band within 0.35-0.85 V | ≥ 6.25 | GHz | 6.67 | 6.831 | 6.537 |  | osc bench, schematic with tank_tuning extracted |
| Overlap of neighbouring bands, least over all 31 pairs | ≥ 30 | % | 47.68 | 42.96 | 51.86 |  | osc bench, schematic with tank_tuning extracted |
| Oscillator gain, max over min across 0.35-0.85 V, worst band, segmented | ≤ 1.6 |  | 1.47 | 1.569 | 1.479 |  | osc bench, schematic with tank_tuning extracted |
| Oscillator gain ratio, stretch | ≤ 1.3 (stretch) |  | 1.47 | 1.569 | 1.479 |  | osc bench, schematic with tank_tuning extracted |
| Oscillator gain ratio with every segment on one bias (datasheet only) | printed (stretch) |  | 3.589 | 6.351 | 3.588 |  | osc bench, schematic with tank_tuning extracted |
| Largest voltage between two terminals of any oscillator device (pair, bank, varactors), against the kit's 1.6 V safe-operating limit of sg13_lv devices | ≤ 1.6 | V | 1.241 | 1.189 | 1.298 |  | osc bench, schematic with tank_tuning extracted |
| Differential peak amplitude 50 ns after power-up, slowest and fastest band; with the regulator preset at its settled state and its rail at its lowest settled value | ≥ 0.4 | V |  |  |  | slow temp=-40: 1.011 | start bench, schematic with tank_tuning extracted |
| Static phase error under mismatch, untrimmed, mean +/- 3 sigma | ≥ -40 and ≤ 40 | ps |  |  |  | typ, 3sigma of 30 samples: -22.97 to 35.74, slow, 3sigma of 30 samples: -47.08 to 51.94, fast, 3sigma of 30 samples: -16.03 to 26.93 | pump bench, schematic |
| Static phase error without mismatch, every corner | ≥ -40 and ≤ 40 | ps | 5.621 | -5.631 | 4.981 |  | pump bench, schematic |
| Counts lost or gained by the counter at the highest tap frequency the search visits, and over a held window | ≤ 0 |  | 0 | 0 | 0 |  | cal bench, schematic with tank_tuning extracted |
| Error of the forced control voltage in calibration, divider at 16, PFD held | ≤ 10 | mV | 1.01 | 2.04 | 0.42 |  | cal bench, schematic with tank_tuning extracted |
| Loop bandwidth (open-loop unity-gain frequency) after gain trim, N = 24 | ≥ 1.95 and ≤ 4.05 | MHz | 3.174 | 2.76 | 3.269 |  | model bench, model of blocks simulated with tank_tuning extracted |
| Loop bandwidth (open-loop unity-gain frequency) after gain trim, N = 25 | ≥ 1.95 and ≤ 4.05 | MHz | 2.824 | 2.733 | 3.435 |  | model bench, model of blocks simulated with tank_tuning extracted |
| Phase margin after gain trim, N = 24 | ≥ 55 | deg | 58.31 | 59.15 | 57.4 |  | model bench, model of blocks simulated with tank_tuning extracted |
| Phase margin after gain trim, N = 25 | ≥ 55 | deg | 58.77 | 59.21 | 57.28 |  | model bench, model of blocks simulated with tank_tuning extracted |
| Integrated jitter 10 kHz-100 MHz, estimate from device noise | ≤ 1.5 | ps | 0.6451 | 0.9437 | 0.4314 |  | model bench, model of blocks simulated with tank_tuning extracted |
| Integrated jitter, stretch | ≤ 1.2 (stretch) | ps | 0.6451 | 0.9437 | 0.4314 |  | model bench, model of blocks simulated with tank_tuning extracted |
| Reference spur from the pump and filter bench with the oscillator's gain | ≤ -45 | dBc | -94.58 | -86.07 | -93.44 |  | model bench, model of blocks simulated with tank_tuning extracted |
| Cold start to within 100 ppm, band search and gain trim included | ≤ 50 | us | 34.09 | 34.25 | 34.12 |  | model bench, model of blocks simulated with tank_tuning extracted |
| Phase error over the last 50 reference cycles, transistor loop | ≤ 40 | ps | 4.461 |  |  |  | loop bench, schematic with tank_tuning extracted |
| Phase error over the last 50 reference cycles, transistor loop, every corner | ≤ 40 | ps | 4.461 | 0.8059 | 3.271 |  | loop bench, schematic with tank_tuning extracted |
| Supply power in lock at 6.25 GHz, buffer included | ≤ 36 | mW | 22.6 |  |  |  | loop bench, schematic with tank_tuning extracted |
| Model against transistors, phase-step response | ≤ 20 | % | 5.906 | 6.351 | 11.7 |  | loop bench, schematic with tank_tuning extracted |
| Divider periods without exactly N oscillator cycles, ten reference cycles of the whole transistor PLL started in lock | ≤ 0 |  | 0 |  |  |  | loop bench, schematic with tank_tuning extracted |
| Divider periods without exactly N oscillator cycles, whole transistor PLL, every corner | ≤ 0 |  | 0 | 0 | 0 |  | loop bench, schematic with tank_tuning extracted |
| First pump correction against the start phase error, 1 when it reduces the error, whole transistor PLL | ≥ 1 |  | 1 |  |  |  | loop bench, schematic with tank_tuning extracted |
| First pump correction against the start phase error, whole transistor PLL, every corner | ≥ 1 |  | 1 | 1 | 1 |  | loop bench, schematic with tank_tuning extracted |
| Peak-to-peak swing of clk_out into the 150 fF sampler as a share of the supply, whole transistor PLL in lock | ≥ 90 | % | 111.6 | 105.1 | 111.7 |  | loop bench, schematic with tank_tuning extracted |
| Duty cycle of clk_out at half the supply, whole transistor PLL in lock | ≥ 45 and ≤ 55 | % | 50.5 | 49.71 | 50.61 |  | loop bench, schematic with tank_tuning extracted |
| Failed checks of the self-checking logic bench around the model | ≤ 0 |  | 0 |  |  |  | logic bench, RTL |
| Outputs unknown after reset, Icarus | ≤ 0 |  | 0 |  |  |  | logic bench, RTL |
| Routing and DRC violations of the logic's stock flow | ≤ 0 |  | 0 |  |  |  | flow bench, netlist |
| Worst setup or hold slack, slow library corner, 5% derate | ≥ 0 | ns | 0.1614 |  |  |  | flow bench, netlist |
| Worst setup or hold slack, fast library corner, 5% derate | ≥ 0 | ns | 0.1224 |  |  |  | flow bench, netlist |
| Largest deviation of the four phases' consecutive rising-edge spacings from a quarter of their period, at 6.00 and 6.25 GHz, tank waveform, schematic | ≤ 1 | ps | no log | no log | no log |  | quad bench, schematic, from the bench logs (no line in values.csv) |
| The same under mismatch, untrimmed, mean + 3 sigma | ≤ 3 | ps | no value in this run |  |  |  | quad bench, schematic |
| Smallest peak-to-peak swing of the four phases into their loads, as a share of the supply | ≥ 90 | % | no log | no log | no log |  | quad bench, schematic, from the bench logs (no line in values.csv) |
| Duty cycle of the four phases at half the supply, the one farthest from 50 % | ≥ 45 and ≤ 55 | % | no log | no log | no log |  | quad bench, schematic, from the bench logs (no line in values.csv) |
| Integrated jitter of the quadrature phases 10 kHz-100 MHz, estimate from device noise | ≤ 1.5 | ps | no value | no value | no value |  | model bench, model of blocks simulated with tank_tuning extracted, from the bench logs (no line in values.csv) |
| Largest phase error of the locked loop when the quadrature output is switched on or off, from the oscillator's measured frequency step | ≤ 40 | ps | no value | no value | no value |  | model bench, model of blocks simulated with tank_tuning extracted, from the bench logs (no line in values.csv) |
| Supply power in lock at 6.25 GHz with the quadrature output on, buffer included | ≤ 36 | mW | no value |  |  |  | loop bench, schematic with tank_tuning extracted, from the bench logs (no line in values.csv) |
| Magnitude of the oscillator's frequency change per volt of supply, regulated, band 16 at 0.60 V, between the corner's supply and 30 mV inside the range | ≤ 20 | MHz/V | 16.18 | 45.69 | 5.417 |  | reg bench, schematic with tank_tuning extracted |
| The same with the regulator bypassed (datasheet only) | printed (stretch) | MHz/V | 996.7 | 1124 | 1085 |  | reg bench, schematic with tank_tuning extracted |
| Phase margin of the regulator's loop, lightest and heaviest band's load, the smaller | ≥ 45 | deg | 67.8 | 71.16 | 58.29 |  | reg bench, schematic with tank_tuning extracted |
| Time from power-on, bias, reference and regulator enabled in the controller's order, until the rail stays within 5 mV of its final value, oscillator's average load; vdd applied at once, en at once and reg_en one controller cycle later | ≤ 10 | us | 3.464 | 3.073 | 1.761 |  | reg bench, schematic with tank_tuning extracted |
| Pass device's drain-source voltage above its saturation voltage at the heaviest band's current | ≥ 50 | mV | 73.84 | 52.13 | 170.2 |  | reg bench, schematic with tank_tuning extracted |
| Integrated jitter 10 kHz-100 MHz from the regulator's own noise through the rail's pushing, estimate from device noise | ≤ 0.2 | ps | 0.1113 | 0.1708 | 0.09633 |  | model bench, model of blocks simulated with tank_tuning extracted |
| Integrated jitter 10 kHz-100 MHz from 1 mV rms of white supply noise over that band, through the regulator's supply rejection and the oscillator's pushing | ≤ 0.3 | ps | 0.167 | 0.2684 | 0.1295 |  | model bench, model of blocks simulated with tank_tuning extracted |
| The same with the regulator bypassed (datasheet only) | printed (stretch) | ps | 2.209 | 2.635 | 2.348 |  | model bench, model of blocks simulated with tank_tuning extracted |
| Differential peak amplitude 50 ns after power-up, slowest and fastest band, at fast process with 125 C and 1.14 V; regulator preset at its settled state and its rail at its lowest settled value | ≥ 0.4 | V |  |  |  | fast temp=125 vdd=1.14: 0.4839 | start bench, schematic with tank_tuning extracted |
| Lowest frequency reached, every band within 0.35-0.85 V, at fast process with 125 C and 1.14 V, oscillator on its regulator, each band started from rest and measured after its amplitude has settled | ≤ 6 | GHz |  |  |  | fast temp=125 vdd=1.14: 5.625 | osc_hot bench, schematic with tank_tuning extracted |
| Highest frequency reached, every band within 0.35-0.85 V, at fast process with 125 C and 1.14 V, oscillator on its regulator, each band started from rest and measured after its amplitude has settled | ≥ 6.25 | GHz |  |  |  | fast temp=125 vdd=1.14: 6.728 | osc_hot bench, schematic with tank_tuning extracted |
| Overlap of neighbouring bands, least over all 31 pairs, at fast process with 125 C and 1.14 V, oscillator on its regulator, a band that does not settle into oscillation counting as no overlap | ≥ 30 | % |  |  |  | fast temp=125 vdd=1.14: 47.55 | osc_hot bench, schematic with tank_tuning extracted |
| Overlap of neighbouring bands, least over all 31 pairs, at typical process with 125 C, oscillator on its regulator, a band that does not settle into oscillation counting as no overlap | ≥ 30 | % |  |  |  | typ temp=125: 45.8 | osc_hot bench, schematic with tank_tuning extracted |
| Oscillator gain, max over min across 0.35-0.85 V, bands 0, 16 and 31, segmented, at fast process with 125 C and 1.14 V | ≤ 1.6 |  |  |  |  | fast temp=125 vdd=1.14: 2.705 | osc_hot bench, schematic with tank_tuning extracted |
| Pass device's drain-source voltage above its saturation voltage at the heaviest band's current, at fast process with 125 C and 1.14 V | ≥ 50 | mV |  |  |  | fast temp=125 vdd=1.14: 226.3 | reg bench, schematic with tank_tuning extracted |
| Magnitude of the oscillator's frequency change per volt of supply, regulated, band 16 at 0.60 V, from 1.14 V to 1.17 V, at fast process with 125 C | ≤ 20 | MHz/V |  |  |  | fast temp=125 vdd=1.14: 13.89 | reg bench, schematic with tank_tuning extracted |
| Largest change of the oscillator's frequency, band 16 at 0.60 V on the regulated rail settled at each temperature, over -40, 27 and 125 C from its value at the corner's own temperature, with its sign; the corner's process, supply and passives | ≥ -60 and ≤ 60 | MHz | no value | no value | no value |  | reg bench, schematic with tank_tuning extracted, from the bench logs (no line in values.csv) |
| The same with the regulator bypassed (datasheet only) | printed (stretch) | MHz | no value | no value | no value |  | reg bench, schematic with tank_tuning extracted, from the bench logs (no line in values.csv) |
| Band steps that the vctrl monitor takes while the temperature ramps from the corner's own to -40 C and 125 C and back at 20 K/min after calibration, starting from the worst landing that the search allows (model, oscillator frequency from its own runs at -40, 27 and 125 C) | ≤ 0 (stretch) |  | no value | no value | no value |  | model bench, model of blocks simulated with tank_tuning extracted, from the bench logs (no line in values.csv) |
| Loop's settled phase minus the pump bench's zero at the N = 25 lock point | ≥ -5 and ≤ 5 | ps | -0.8581 | -1.199 | 0.03821 |  | loop bench, schematic with tank_tuning extracted |
| Peak-to-peak swing of the buffer alone into 150 fF, tank waveform at 6.25 GHz | ≥ 90 | % | 111.8 | 105.6 | 112.1 |  | buffer bench, schematic, driven by the waveform of the tank with tank_tuning extracted |
| Duty cycle of the buffer alone into 150 fF at half the supply | ≥ 45 and ≤ 55 | % | 50.51 | 50.41 | 50.62 |  | buffer bench, schematic, driven by the waveform of the tank with tank_tuning extracted |
| Largest voltage between two terminals of any buffer device | ≤ 1.6 | V | 1.506 | 1.448 | 1.588 |  | buffer bench, schematic, driven by the waveform of the tank with tank_tuning extracted |
| Miscounted output cycles over ratios 16 to 31 at the corner's highest search frequency | ≤ 0 |  | 0 | 0 | 0 |  | divider bench, schematic with tank_tuning extracted |
| Static phase error without mismatch at typ, static phase deck alone, worst of codes 0, 16 and 31 at 0.35, 0.60 and 0.85 V | ≥ -40 and ≤ 40 | ps | 5.621 |  |  |  | pump_static bench, schematic |
| Phase margin after gain trim, N = 25, from the loop part of the model alone | ≥ 55 | deg | 58.77 |  |  |  | model_loop bench, schematic |

Configuration `tank_tuning`, the clean-clone CI run of 2026-12-25 on commit e810d21:

| Row | Limit | Unit | typ | slow | fast | Other | Source |
|---|---|---|---|---|---|---|---|
| Oscillator gain, max over min across 0.35-0.85 V, bands 0, 16 and 31, segmented, extracted tank_tuning with the schematic core and coil | ≤ 1.6 |  | 1.47 | 1.569 | 1.473 |  | tank bench, tank_tuning extracted, core and coil schematic |
<!-- end of generated rows -->

The jitter is an estimate from device noise with the reference noiseless. Its largest terms at slow
are the divider (661 fs), the pump's bias (572 fs), the varactor bias (219 fs), the regulator
(171 fs) and the PFD (164 fs), and the buffer adds 106 fs (model bench, CI run on e810d21). The PFD term was 1092 fs on b582564,
before the detector took its input stages and its larger timing path, 958 fs on 6d92ee2, before its
last stages and the pump's first stages were widened, and 411 fs on 8bd2025, when the model still
held the detector's stages at DC trip points. The model now times each edge of up and dn on the
arcs that switch it, from the ref and fb inputs through the input stages and the flip-flops' clocked
arcs, and from reset through the set nodes' falling edges, integrating each stage's noise current
over its edge. The divider's and buffer's terms count every stage on their timing paths that can be
held at a DC point, which leaves out the divider's TSPC clock to q and the buffer's CML pair. The
model drives the buffer from the tank's own waveform at the corner.

The settling run at typ and the model's response to the same step are plotted in
[the lock transient](lock_transient.png), and the output phase noise by source at typ and N = 25
(an estimate from device noise) in [the phase noise plot](phase_noise.png). The tuning curves are in
[the tuning plot](tuning_curves.png), from the osc bench at typ with `tank_tuning` extracted. All
three come from the CI run on e810d21 (`make doc-plots RUN=build/signoff/pll` on that run's folder).

The crossings of the specification's ranges (slow at -40 °C, fast at 125 °C with 1.14 V) are in
[the crossing record](crossings.md). Every bench there was run again with `tank_tuning` extracted:
the pump and loop on 15e695c (with the gated pump drivers), the divider and buffer on 95b68be, the
osc, start and cal on 46f2f25, the pump and loop again on 10acdec, and the model at both crossings
on 7d4889f with the held-stage sweep of a41c25c. The model bench finishes at both crossings, with a
jitter of 1.020 ps at slow with -40 °C and 0.586 ps at fast with 125 °C and 1.14 V (estimate from
device noise). The osc, start, divider, buffer and cal benches have not been run at the crossings
since the detector's input stages, the pump drivers' multi-finger devices and the divider's fb and
tap drivers.

## Layout of `tank_tuning`

The bank and the varactor array are drawn by a KLayout script from the kit's PCells
(`make gds`), DRC clean in the kit's deck and matched to the schematic by LVS. The two tank rails of
TopMetal1 run over mirrored rows of capacitors, one column for each varactor segment and each bank bit.
The switches and transmission gates sit on the centre line between the rails, the bias resistors stand
beyond them, and the two ladders with their hold capacitors are on the left, where vctrl, the band bits
and the supplies come in on Metal2. The block measures 276.3 µm × 214.8 µm (59,349 µm², from LVS in the
CI run on 20cdff3), and its extraction holds 1355 fF of wiring capacitance (pex of the same layout,
`signoff run signoff/tank_tuning.toml --only lvs,pex` outside CI). The picture is drawn by `make layout-plot`.

![tank_tuning layout](layout.png)

The project's extraction is Magic's with each transistor's parallel fingers joined into one device of
the schematic's finger count (`make pex`). Magic alone writes every finger as a device, which the
kit's RF model takes with its single-finger parameters (282 against 225 fF of vctrl capacitance at typ)
and which doubles the run time of the osc bench (5744 against 2859 CPU-s). These two figures come from
`signoff sim signoff/pll.toml osc --corner typ` on each netlist, outside CI.

Extraction moved the oscillator rows by little. Against the schematic with its estimated wire loads
(CI run of 2026-12-20 on commit ca582cf), the highest frequency rose from 6.652, 6.858 and 6.371 GHz
to 6.674, 6.883 and 6.389 GHz at typ, slow and fast, the least band overlap fell from 47.7, 45.0 and
48.0 % to 45.0, 41.7 and 45.8 %, and the gain ratio went from 1.146, 1.123 and 1.331 to 1.158, 1.156
and 1.330. The gain at mid band and 0.60 V rose from 142.5 to 155.2 MHz/V at typ (osc bench on the schematic
at commit 3c38e63, run outside CI), and the trim follows it. The two changes behind this, the
extracted wiring in place of the estimates and the kit's post-layout setting of the extracted
transistors, were not separated.

## Segmentation

With every segment on one bias (`single_bias` set) the gain ratio is 1.77 to 3.13, against 1.15 to
1.33 segmented (osc bench, `tank_tuning` extracted, CI run on 20cdff3), so the segmented array holds
the oscillator gain flat where a single varactor bias does not. The osc bench runs the single-bias
mode on bands 0, 8, 16, 24 and 31, and the tank bench of the drawn block alone runs bands 0, 16 and
31. The array and its arrangement are described in [the varactor table](varactor_table.md).

## Power

The power of the whole PLL comes from its transistor run in lock. The oscillator, buffer, divider,
counter and monitor are measured in their own benches at the same corner, and the pump, PFD, bias and
filter take the difference, because the PLL's cells share one supply.

<!-- power: generated by doc/datasheet.py from the run's bench logs, do not edit by hand -->

Power at typ and 6.25 GHz, the clean-clone CI run of 2026-12-25 on commit e810d21:

| Block | Power (mW) | Source |
|---|---|---|
| Oscillator core with its tank | 4.18 | buffer bench's tank run, band 11 at 0.60 V |
| Clock buffer into 150 fF | 13.11 | buffer bench |
| Divider at N = 25 | 3.02 | divider bench |
| Counter and vctrl monitor in lock | 0.09 | cal bench |
| Pump, PFD, bias and filter | 2.20 | whole PLL less the blocks above |
| Whole PLL in lock | 22.60 | loop bench, transistor run at N = 25 |
<!-- end of generated power -->

## Clock buffer

The sampler clock comes from a CML stage on both tank outputs and a chain of eleven inverters into the
150 fF sampler input. The tank swings each side from near vss to near vdd around 0.54 V, which leaves
no headroom for a tail at 1.14 V, so the CML pair's sources go to vss, and its rppd loads bring each
output to within about 0.1 V of the rails. At ss and 1.14 V an inverter at 6.25 GHz does not quite
finish its swing, and a plain chain stretches a pulse by 5 to 6 ps a stage until it stops. Every
second inverter is therefore AC-coupled and biased from its own output, which brings the duty cycle
back to 50 %. `make buffer-study` chose this arrangement, and [the failure notes](failures.md) hold
its figures.

| Figure | typ | slow | fast |
|---|---|---|---|
| Swing, duty cycle, buffer alone on the tank's waveform | 111.8 %, 50.5 % | 106.1 %, 50.4 % | 112.0 %, 50.6 % |
| Swing, duty cycle, whole PLL in lock | 111.6 %, 50.5 % | 105.9 %, 50.4 % | 111.6 %, 50.6 % |
| Buffer power | 13.2 mW | 9.5 mW | 16.4 mW |
| Tank load a side | 18.8 fF | 17.5 fF | 20.0 fF |
| Largest device voltage | 1.454 V | 1.461 V | 1.489 V |
| Edge jitter term (model, estimate from device noise) | 45 fs | 81 fs | 28 fs |

All figures are from the CI run on 20cdff3: the buffer and loop benches on the schematic with
`tank_tuning` extracted, and the model bench. The buffer bench replays the tank's own waveform at each
corner for 30 ns, and its output reaches 50 % within about 10 ns of the start.

## Rows not met

Four rows of the specification that are built are missed, and stand in the pending list with the
rows not built yet and the project's own known misses, with their best figures and reasons. The
attempts are in [the failure notes](failures.md). In short (figures from the clean-clone CI run on
e810d21, schematic, except where a line names another run):

- Supply pushing at slow, 45.7 MHz/V against 20 MHz/V, through the divider's and buffer's input
  stages on vdd (reg bench with tank_tuning extracted).
- Gain ratio at 125 °C, 2.71 at fast with 1.14 V and 1.92 at typ against 1.6 (osc_hot bench with
  tank_tuning extracted). The varactor ladders run from the rail, which the floor holds at 0.747 V
  and 0.836 V there, and their taps fall with it. A tap supply of its own would mend both, but
  the one tried raised the supply pushing at slow (failure notes, section Oscillator start at the
  hot crossing).
- Static phase under mismatch, missed at slow: with the up pulse balanced against the dn pulse the
  30 samples give a 3 sigma band of -23.0 to +35.7 ps at typ, -47.1 to +51.9 ps at slow and -16.0
  to +26.9 ps at fast against ±40 ps (pump bench).
  Without mismatch the nine zeros lie at 0.0 to +5.6 ps at typ, -5.6 to +4.8 ps at slow and +0.5
  to +5.0 ps at fast, so at slow the farthest point changes sign from seed to seed, and each
  point's sigma there is 8.1 to 11.6 ps, widest at code 0. The kit's 2 nm spread of gate length,
  which a wider device at minimum length keeps, gives 6.4 ps of sigma at code 0 by itself, and the sigma
  there falls from 11.8 to 9.1 ps without it (20 seeds on a scratch copy of the static deck, failure
  notes, Pump and PFD), so the row at slow needs a detector and pump drivers with fewer or faster
  stages at slow. The slow band was -59.1 to +14.6 ps before (CI run on 08b36d5). At slow with -40 °C the
  same seeds give -22.7 to +48.5 ps, missed, with every point's mean above zero (`make
  pump-slow-samples` on d497c18, schematic).
- The pump's gain (own row) is 0.82 to 0.89 of its units at typ over codes and the window, +3.8 %
  and -4.9 % from the trim's share of 0.86 against 5 % and 10 %, and -6.7 % and -12.8 % at slow,
  +5.8 % at fast (pump bench). At slow the unit sources are 73 mV into triode at 0.85 V.
- The quadrature output, the drawn divider front, the temperature drift rows and the temperature
  ramp after calibration are not built yet.
