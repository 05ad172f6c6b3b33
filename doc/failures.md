# Design failures

Each note gives what failed, its cause and the fix. Figures are from schematic runs unless a section says otherwise.

## Oscillator

- **Gain collapsed at the top of the window at slow and -40 °C.** With 70 fF coupling capacitors and
  taps from 0.6 to 1.2 V on a plain ladder, the gain at 0.85 V fell to 103 MHz/V against a 224 MHz/V
  peak, a ratio near 2.2. A segment's slope sits where the gate is about 0.48 V above vctrl there,
  so the top tap, capped at the supply, centres near 0.65 V. Longer varactor channels moved that
  centre by only 0.08 V, because body effect dominates, and cost most of the varactor Q. The
  coupling capacitors were raised to about 20 times the varactor, so 0.95 of the tank swing reaches
  the gate and each segment tunes over about 0.9 V of vctrl.
- **Plain ladder moved the taps with the supply.** The taps fell with the supply at the slow corners,
  not with the threshold, and the ratio reached 1.63 at slow and 1.75 at slow and -40 °C. The ladder
  now stands on two diode-connected varactor-length NMOS, so the taps follow the varactor threshold.
- **Major carry of 1.54 LSB and 23 % overlap.** Wiring, capacitor edges and the off switch take a
  larger share of the small bits. The bank's capacitor lengths are trimmed off the binary ratio, which
  gives about 1.05 LSB locally and 47 % overlap at typ.
- **Crossing scatter hid the local gain.** Straight-line interpolation at 50 steps a period scattered
  each period by about ±80 ppm, several percent of a 20 mV frequency difference. The osc bench refines
  each crossing on a cubic through four samples and checks the result against the plain frequency.
- **Default tolerance moved the slopes.** reltol 1e-3 moved single slopes by up to 7 % against 1e-4,
  so the osc bench runs at 1e-4.

- **Segmentation bought nothing, and the array overstressed its devices.** Coupling capacitors put
  0.92 of the tank swing on every varactor gate and the six taps spanned only 0.1 V, so single bias
  was as flat as segmented, a gate saw 1.43 V against its channel and an off bank plate 1.87 V
  against the kit's 1.6 V limit. The segments now see 0.4 to 0.7 of the swing through 60 fF
  couplings, their steps are spread from about 0.1 to 1.0 V, and the off plates sit at 0.63 vdd.
- **Upper segments drifted down at fast and hot.** With the channel at vctrl, even a gate at the
  supply centres a step at 0.66 V at slow and -40 °C, so the upper three segments moved to a node one
  NMOS Vgs below vctrl. On the first cut their taps came from the tracking ladder, which drifts down at
  fast and hot, and the follower was 20 µm wide in deep subthreshold at 2 µA, so its offset fell from
  0.33 V to 0.13 V between the crossings and the ratio reached 2.28 at fast and 125 °C. A plain rppd
  divider now feeds the follower segments' taps, and a 1 µm follower runs at 10 µA (1.25 to 1.37).
- **Raising the lowest tap made fast worse.** Moving the lowest tap up by 0.05 V took the fast ratio
  from 1.38 to 1.51, because the first segment's step moved into the window instead of filling
  0.35 V. The change was reverted.

## Layout

- **Vias off the 5 nm grid.** The first DRC run of `tank_tuning` found 96 cuts of Via1 and Via2 off
  the drawing grid. The via stacks of the wide bank switches were spread at fractions of the switch
  width. The script now snaps every via centre and box edge to 5 nm.
- **Rail notch over the smallest bank capacitor.** The top-metal rail was drawn 0.2 µm inside the
  capacitors. The PCell insets its top plate by 0.16 µm on one side and 0.375 µm on the other, and
  which is which depends on the orientation, so the plate of bit 0 stood 0.04 µm out of the rail and
  made a notch under the 1.64 µm rule. The rail now stands 0.1 µm inside the capacitor edges.
- **Finger by finger, the extraction ran four times slower and moved the varactors.** Magic writes
  every finger as a device of its own, 149 transistors for the schematic's 48, and the kit's RF model
  takes a lone finger with its single-finger parameters. The osc bench at typ took 5744 CPU-s against
  1290 on the schematic, and the vctrl capacitance rose from 225 to 282 fF (`signoff sim` of the osc
  bench at typ on each netlist). The project's extraction
  now joins each transistor's parallel fingers into one device of the schematic's finger count, with
  every wiring capacitor kept (`make pex`). The osc bench then takes 2859 CPU-s at typ. The oscillator
  rows hold on both netlists at typ and fast.
- **Loop deck scan refused the extraction.** The extraction holds each rppd body node, which carries
  the body's capacitance, to ground through 1e15 ohm, and the loop bench's scan for ideal elements
  took those resistors for ideal ones. The scan now passes a resistor named Rfloat of at least
  1e12 ohm from a node to ground, and still finds any other resistor in a cell.
- **Top metal over bare bottom plates.** The first rails covered the whole plate with its via tabs.
  That added about 13 fF from outp to ap4 and 17 fF in all on outp, in parallel with the bank. The
  rail now covers only the capacitors, which left 34.5 fF on outp against 51.7 fF (Magic's extraction
  of each version, `signoff extract signoff/tank_tuning.toml tank_tuning`).

## Divider

- **CML latches held a balanced state.** The keeper gain was about one. Wider keepers and larger
  loads fixed it.
- **No headroom for a tail device.** Division by three failed at slow and at fast with 125 °C. The
  clock devices now act as the latch tails.
- **Tank load of 15.5 fF a side** with the clock devices driven directly. A 30 fF series coupling
  capacitor brought it to about 14 fF.
- **Converter stuck at slow and -40 °C.** The amplifier's output centre moved against the inverter
  threshold over corners, and AC coupling shrank the short pulse of a divide-by-three cycle to
  34 ps. The converter is DC coupled with its mirror width chosen to centre it, and a four-stage
  taper drives the TSPC clock.
- **Modulus path too slow at slow.** Converter, TSPC latch and a 200 ps enable gate took more than
  two input periods. A faster enable gate and an inverting converter fixed it.
- **Double swallow and missed swallow in the TSPC cell.** A lighter internal node and stronger
  pull-downs fixed both.
- **Deadlock at slow and 125 °C.** When the converter missed the short pulse, the TSPC chain stopped
  with modout high and the CML cell divided by three for good. A lower tail resistance and a wider
  mirror fixed it; the chain resumes once the input slows, so a zero count must fail the band search.
- **No operating point at the slow corners.** The divider bench presets the CML latches with
  .nodeset, shunts every node with 10 GΩ and sets the programming bits after the operating point.

- **Divider stops above about 6.7 GHz at slow.** Checked at the oscillator's true top, the first
  TSPC cell, clocked at fvco/2, counts right to about 6.60 GHz at slow, divides by three at 6.75 GHz
  and stops at 6.90 GHz. This was first put down to node x, which recharges through three series
  PMOS, and four resizings of the cell and converter failed. The stall clears once the input returns
  to 6.00 GHz.
- **The converter, not node x, set the limit.** Probed at 6.93 GHz and slow, x recharged within
  55 ps of the falling clock, and the clock-low phase was 196 ps long. The clock-high phase at clk1
  was only 92 ps and peaked at 1.0 V, too short for y to fall and q to rise. Each of the four
  inverters ran at a fan-out of two with stage delays of 40 to 60 ps, so no stage reached its rails,
  and their duty errors added up to 52 ps. In a divide-by-three cycle the same chain shrank the
  short low phase by a further 34 ps, because each stage still carried part of the long phase
  before it.
- **Wider PMOS in the converter's inverters.** A 3:1 ratio in every stage moved the first inverter's
  threshold off the centre of sense, and clk1 stopped toggling. The same ratio in the last three
  stages only gave 85 ps, because the third stage then held its own high phase longer.
- **Narrower clock devices in the first cell alone.** Halving them lifted the clock-high phase from
  92 to 101 ps only, since the earlier stages set it, and the cell still stopped.
- **Skewed third inverter.** A wider NMOS balanced the phases at 6.60 GHz (150 and 152 ps), but the
  short low phase of a divide-by-three cycle fell to 94 ps and a 25 ps glitch made ratio 17 count 18.
- **Three-stage converter with a wider pair.** The short phase reached 104 ps at 6.93 GHz, but the
  converter dropped the first clock pulse after a divide-by-three cycle, and ratio 17 counted 19.
- **Four stages at a fan-out of two with a wider pair.** The short phase reached 124 ps, yet a pulse
  after the divide-by-three cycle rose only to 0.65 V, and the odd ratios counted two too many.
- **Narrower modulus and swallow latch clocks in the first cell.** With the faster converter, modout
  stayed high for two clock periods, so ratio 17 counted 18 and ratio 18 counted 19 or 20.
- **Modulus latch too slow for the short low phase.** With the latches restored, ratios 16 and 17
  counted right at 6.93 GHz, but ratios 18 and 19 swallowed twice. After q fell, xm rose through the
  clock and q PMOS too slowly, modout stayed high into the next high phase, and the swallow latch
  took it again. A weaker xs pull-up or a weaker swallow pull-down did not help.
- **What works.** The figures below are divider bench runs on the circuits of 24bc52e, schematic
  with `tank_tuning` extracted, and the crossing runs on 95b68be repeat them. The converter's pair
  and mirror are 1.5 times wider on a 0.43 kΩ tail, and its four inverters taper by about 1.7 into
  the first cell. The first cell is a cell of its own (`divider_tspc23_first`). Its clocked pull-ups
  of x and y are narrower, which lightens the clock, and its xm pull-up through q and its modout
  pull-down are wider, so modout falls within the short low phase. Every ratio from 16 to 31 counts
  right at the divider bench's top at slow (6.929 GHz) and at slow with -40 °C (6.942 GHz), and the
  divider recovers after a stall at both. The short clock phase at clk1 is 123.6 ps at slow and
  121.5 ps at -40 °C, against oscillator periods of 144.3 and 144.1 ps. The slowest node is q, which
  crosses mid-supply 117 ps after the rising clock at slow and 110 ps at -40 °C, against a shortest
  high phase of 131 and 137 ps, so the margin is 14 and 27 ps. A sweep of ratios 16 to 19 above the
  top found every ratio right up to 6.93 GHz at slow and 7.05 GHz at -40 °C. Ratio 19 fails at 6.98
  GHz at slow, because q rises so late that modout and then swallow stay short of the rail.
- **Wider q pull-up for more margin.** A 5 µm q pull-up with 2.5 µm evaluation devices for y made
  ratio 18 count 20 at 6.98 GHz at slow and gained nothing, so it was not kept.
- **Operating-point nodesets had no effect.** They named xcml.outp and xcml.outn, which are port
  nodes of the CML cell, so ngspice ignored them. They now name cmlp and cmln.
- **Recovery counts after a stall were wrong.** Counting N periods from the start of the overspeed
  took edges from the slow part after a stall. Each part is now counted in its own time window.

## Pump and PFD

- **Break-before-make steering.** Transmission-gate steering switches left the pump node floating at
  one end of the window, +5 fC a cycle. A PMOS-only pair for up and an NMOS-only pair for down, with
  the driver crossings skewed low and high, fixed it.
- **Sink current rose 12 % across the window** from drain-induced barrier lowering. Each unit got a
  long-channel cascode.
- **Up current 9 % low at slow, code 31, 0.85 V.** The sources left saturation. They were resized to
  W/L = 12 with 16 µm switches.
- **Reset loop slowed to 261 ps by wire loads.** The delay inverters went to minimum length, and the
  reset AND got mirrored stacks to remove a 4 ps skew.
- **Gain near lock only 0.57 of the pump current.** Large pump-node capacitance traded charge with
  the moving vctrl. Narrower cascodes helped only in part; the model must use the measured slope.
- **Static phase spread of 24 ps (1 sigma).** Larger PFD flip-flops and an 8-unit replica brought it
  to about 20 ps, still too much for the ±40 ps row at 3 sigma.

- **Steering switches worked as resistors.** Their nodes followed vctrl and the dump node, so every
  one-sided interval moved charge between those nodes and vctrl, and at the window ends the unit
  cascodes and sources sat at their knee. The gain near lock was 0.56 to 0.62 of the current there,
  and the static phase changed sign across the window because the dump amplifier sat 10 mV above
  vctrl at 0.35 V and 12 mV below it at 0.85 V. The switches are now cascodes with gates on two
  internal rails (about 0.83 and 0.36 V).
- **Gain fell with code.** The switch gate rails drooped 30 mV at every edge, and the gain was 0.97,
  0.88 and 0.79 of the units at codes 0, 16 and 31 (typ, 0.60 V). The rails now carry 6 pF and
  100 and 150 µA, and the switches are split by code group so that their current density does not
  depend on the code.
- **Bench gain depended on vctrl drift.** A constant fb offset over five cycles moved vctrl 20 to
  36 mV apart between the two runs of a slope, so output conductance entered the gain. Both runs now
  share their history and differ only in the measured edge.
- **Static phase in lock about twice the bench's zero at slow.** The loop settles with fb 54.8 ps
  ahead of ref at slow, while the pump bench's zero at the same code and vctrl is -22 ps. The pump's
  replica loop and switch rails carry charge from cycle to cycle, and the charge a cycle settles by a
  factor of 0.6 to 0.7 each cycle. With the offset on every edge for 16 cycles (scratch decks of the
  bench's circuit, slow, 0.615 V) the zero is -43 ps at code 8 and -48 ps at code 16, and the slope
  is 0.80 and 0.75 of the nominal units against the bench's 0.84 and 0.81. The bench's zero after
  aligned history cycles misses that part. The fix is open: rails and a replica loop that hold less
  charge between cycles.
- **Bench cost per mismatch sample.** A sample took about 262 CPU-s (18 runs of 20 ns at 10 ps
  steps). Releasing the detector before the first edge took out an idle cycle, and both fb offsets of
  a point now share one ngspice session, which gives 210 to 233 CPU-s with every figure unchanged to
  0.001 ps. A coarser fixed step moved the gain by 1.2 to 2.4 %, an error-controlled step moved it by
  up to 0.9 %, and two history cycles moved a static phase by 2.2 ps, so none of those was kept.

- **Mismatch samples at 245 CPU-s.** The figures of this entry come from the pump bench on the
  schematic at typ (`signoff sim signoff/pll.toml pump --corner typ`, with `--samples 2` for the
  samples, and `benches/pump.py --static-only` for the short deck without mismatch). The samples
  measure only the static phase now, in a short deck:
  one history run a point up to the measured cycle's window (12 ns, no step cap, reltol 1e-3, the
  three codes of a vctrl in one deck), whose every node voltage then starts both offsets' runs over
  the window (20 ps step cap, reltol 1e-4). A sample takes 73 to 81 CPU-s, and at typ without
  mismatch the nine zeros come within 0.20 ps of the full deck's (largest -0.17 and +0.20 ps, at code
  16 and 0.85 and 0.60 V). The gains of the short deck read 1.4 to 1.8 % low, so it prints no gain.
  Variants that missed by more than 1 ps: no step cap at reltol 1e-3 in every run (7.3 ps), looser
  error tolerances (1.0 to 4.9 ps), trapezoid damping (1.5 ps), and two or four history cycles in
  place of three (2.6 and 2.3 ps). Ending the window before 13.8 ns loses the pulse itself (19 ps).

- **The bench's zero was not the zero in lock.** The bench put the fb offset on the measured edge
  only, after three aligned cycles. With the offset on every edge (scratch decks of the bench's
  circuit at slow, 20 edges at the full deck's steps) the zeros settled 20 to 30 ps away from the
  bench's: -37 to -59 ps at codes 16 and 31 against -22 to -34 ps, and +28 ps at code 0 and 0.85 V
  against +45 ps. They settled over four to five cycles. The switch gate rails were the slow part.
  Each sat on a diode and 2.2 kΩ of rppd with 6 pF, a time constant of about 17 ns, and the drivers'
  gate charge pulled vgn down by 74 mV and vgl up by 53 mV over 14 cycles. At three times the rail
  current (300 and 450 µA) the zeros settle within two cycles, and the codes 16 and 31 zeros at slow
  came to -22 to -29 ps. The bench now holds the offset on every one of eight edges. Each offset's
  history runs at reltol 1e-3 up to the last edge's window, and the window runs from that state at
  the full deck's tolerance, which gives the zeros at typ within 0.4 ps of runs at the full deck's
  steps throughout. A mismatch sample takes 82 to 135 CPU-s against 73 to 81 for the old short deck.
- **Dump node offset at the window ends.** The dump amplifier held the dump node 30 mV below vctrl
  at slow, code 0 and 0.85 V, and 7 mV above it at 0.35 V. Where a steering switch is in triode, pu
  or pd follows the switch's drain, so every cycle moves C × (vctrl - dump) from vctrl to the dump
  node. In a scratch deck that cancelled the offset, the zero at code 0 and 0.85 V at slow went from
  +63 to +11 ps. Wider input pairs and mirrors (16 µm, pairs at 0.5 µm, mirrors at 1 µm) lower both
  gate voltages and halved the offset at 0.85 V (-15 mV at slow, -10 mV at typ), and that sizing is
  kept. With the amplifier alone on the dump node the offset is the same, so it is the amplifier's
  own. At the ends one input pair works with its input device close to triode under the mirror
  diode, while the other pair still conducts with unequal drain voltages, and the two halves settle
  at offsets of opposite sign. Longer channels in pairs and mirrors (1 and 2 µm), twice the tail
  current, and wider tails moved the offset by at most 3 mV.
- **Units in triode at slow.** The bench prints each unit's margin to saturation. With the landed
  sizes at slow the sources are 73 mV into triode at 0.85 V and 13 mV at 0.35 V, and the sinks 22 mV
  at 0.35 V. At typ the sources are 11 mV into triode at 0.85 V, and every other margin is at least
  34 mV (pump bench on the schematic, at slow in `make pump-slow-samples`). At 0.85 V the PMOS
  switch, 1 µm a unit with its gate on vgl, drops about 0.1 V, and the 6/0.5 µm source needs 0.2 V.
  A scratch resizing met every margin with at least 65 mV at slow: PMOS units 24/1 µm, PMOS switches
  3 µm and NMOS switches 2 µm a unit, vgl lowered and vgn raised by longer rail resistors. Its zeros
  at codes 16 and 31 improved (+0.9 and -8.4 ps at slow), but those at code 0 went to +87 ps at
  0.85 V and -53 ps at 0.35 V at slow, and -36 ps at 0.35 V at fast. The switches of the 31 units
  that code 0 leaves off still switch every cycle, and their now larger pu and pd nodes carry
  C × (vctrl - dump) between vctrl and the dump node. It was not kept. The resizing needs a dump
  node within about 2 mV of vctrl, or the switches of disabled groups held off.
- **Driver delays at slow.** At slow the switch gates lag the detector outputs by 120 to 330 ps, and
  the dn driver's rising edge, pulled up from vgn by an 8 µm PMOS, is the slowest. Twice the width in
  the detector's output stages and the drivers, with five times the dn drivers' PMOS, brought the
  codes 16 and 31 zeros at slow to -9 to +4.5 ps, but the code 0 zero at 0.85 V to +85 ps at slow,
  and the one at 0.35 V to -33 ps at typ. Not kept.
- **Static phase spread under mismatch.** `make pump-groups` ran the 30 seeds at typ with mismatch
  on one device group at a time, and `benches/pump_spread.py` gives each point's standard deviation
  over the seeds (schematic, offset held on every edge). The first three groups ran on f95b535,
  the last three on 07404f4, after the detector and the drivers were drawn four times. The group of
  every other device (reference mirror, dump amplifier, force gates, code switches, bias, filter)
  was not run. The whole mismatch at typ comes from the sign-off run of 07404f4 on the working tree.

  | Mismatch on | Sigma by point at typ (ps) | Largest |
  |---|---|---|
  | Detector flops and reset path | 3.7 to 4.2 | 4.2 at code 31, 0.85 V |
  | Detector output stages | 3.6 to 3.9 | 3.9 at code 31, 0.85 V |
  | Pump drivers and switch rails | 5.2 to 6.3 | 6.3 at code 31, 0.85 V |
  | Unit sources | 0.8 to 3.2 | 3.2 at code 0, 0.85 V |
  | Unit sinks and steering switches | 2.6 to 5.2 | 5.2 at code 0, 0.85 V |
  | Replica and its amplifier | 2.6 to 5.5 | 5.5 at code 0, 0.85 V |
  | Every device, 07404f4 | 5.1 to 8.3 | 8.3 at code 0, 0.35 V |
  | Every device, landed pump, CI run on fcf878e | 7.3 to 9.1 | 9.1 at code 0, 0.85 V |

  Drawn once, the three timing groups gave 3.6 to 6.3 ps each, so they were drawn four times, and the
  whole spread at typ came to 5.1 to 8.3 ps, which is 15 to 25 ps at 3 sigma. That drawing was not
  kept (next entry), so the landed detector and drivers are the single ones of f95b535. The unit groups and
  the replica give most at code 0 and the window ends, where the units are closest to triode and
  the dump node's offset is largest. `make pump-slow-samples` ran the same seeds on f95b535, before
  the four-fold drawing: 10.2 to 15.4 ps at slow and 9.9 to 15.5 ps at slow with -40 °C, widest at
  code 0 and 0.85 V, against the 8.3 ps that 25 ps at 3 sigma allows. It was not repeated on the
  final circuit. The row's figure is each sample's point farthest from zero, and at typ those points
  lie at -23 ps (code 0, 0.35 V) and +20 ps (code 0, 0.85 V), so the farthest point changes sign
  between seeds and the row's 3 sigma band (-91.6 to +64.8 ps on 07404f4) is much wider than any
  point's. On the landed pump the CI run on fcf878e gives 7.3 to 9.1 ps by point at typ and a band of
  -84.8 to +63.9 ps.
- **Detector drawn four times.** With every detector and driver device drawn four times (07404f4),
  the pump's zeros at codes 16 and 31 at slow came to -4 to -13 ps and the jitter estimate at typ to
  0.70 ps, but the transistor loop failed at slow. The detector's inputs then loaded the divider's
  last stage four times as much, its fb edge took 270 ps from 10 to 90 % at slow, and the loop with
  the real divider settled about 45 ps away from the settling run, whose fb comes from a behavioural
  divider with 30 ps edges. The N = 24 run at slow started 45 ps below the settled phase and did not
  correct (first charge +1.5 fC, `correction_sign` -1), and the model agreement read 36 % at slow
  and 24 % at typ. With the four input devices drawn once again (5354abb) the sign came right, but the
  N = 24 run at slow still corrected only 6 ps in ten cycles and the agreement read 31 % at slow.
  The four-fold internal nodes made the detector's timing depend more on the slope of its input edge.
  The detector and drivers were put back to their single drawing, and the random part stays with
  the allocation above. A wider detector needs an input stage that presents the divider with the old
  load and both inputs with the same edge.
- **Mirror gates not filtered.** The jitter is integrated from 10 kHz, so a low-pass on the unit
  gates needs its pole well below that to keep its own resistor's noise out of the band: about
  1 MΩ of rppd and 20 pF for 8 kHz. Below the pole that resistor's noise on the gates is 128 nV/√Hz,
  ten times the diode's white noise that it would replace, and the model's pump term does not yet
  separate the bias cell's flicker noise from the units' own. The filter is not built.

- **Idle groups held still.** The figures of this entry are the pump bench on the schematic with
  the offset held on every edge, run with `signoff sim signoff/pll.toml pump` at each corner, or
  its nine held points alone from a scratch copy of the bench's netlist. Each code group now has
  its own gated second stage, a NOR on vgn for the NMOS switches and a NAND on vgl for the PMOS
  ones, and a copy with the inverse code input drives dummy switch gates. The first version kept
  the old first stages, which then drove 2.6 times their load. The dump switches turned off late,
  and the slopes read 1.35 to 1.47 times the pump current at typ. With the first stages drawn twice
  as wide the nine zeros were one-signed, but at -10 to -26 ps at typ, -33 to -61 ps at slow and -3
  to -12 ps at fast. The NOR's stacked PMOS pull-up, with only vgn of gate drive, turned the NMOS
  switches on 263 ps after dn at slow, against 139 ps for the PMOS switches after up. A unit's
  slice of 0.4 µm in the signal device and 2 µm in the static one (from 0.25 and 1 µm) gave the
  landed zeros: -3.1 to -8.2 ps at typ, -11.2 to -15.5 ps at slow and -1.4 to -5.3 ps at fast,
  with each code's three points within 5 ps of each other. Before, the same bench gave -20.4,
  -5.9 and +16.7 ps at code 0 and -4.0 to -13.2 ps at codes 16 and 31 at typ (CI run on 43ff3ef).
  The incremental gain at typ is now 0.78 to 0.89 of the units (-4.8 % about the trim's share over
  0.45 to 0.75 V and -9.0 % over the window), against 0.66 to 0.88 before. At slow it is -11.3 %
  and -20.0 % (0.69 of the units at code 31 and 0.85 V, where the sources are in triode), and at
  fast +7.8 %. The pump alone draws 1.49, 1.73 and 1.96 mW at codes 0, 16 and 31 at typ (0.60 V,
  aligned edges, a scratch copy of the bench's deck with the pump on a supply of its own), against
  1.44 to 1.91 mW with the shared drivers and the plan's 0.7 mW. The two switch-gate rails take
  0.9 mW of it whatever the code.
- **Dump switches left ungated.** An idle group's pu and pd meet only the dump node when its vctrl
  switches alone are held, so a variant gated only those and drove the dump switches from one
  inverter pair as before. It took about 60 % of the gated pump's CPU, but its zeros followed the
  vgn stage's slice steeply: +22 to +32 ps at typ and +35 to +55 ps at slow at 0.4 µm, -6.8 to
  +13.9 ps at slow at 0.3 µm (both signs), and -20 to -61 ps at 0.25 µm, with up to 20 ps between
  a code's two window ends. It was not kept.
- **Rail load by code.** A scratch run at slow measured the cycle means of vgn and vgl with the
  detector running at codes 0, 16 and 31 and 0.35, 0.60 and 0.85 V. With the dummy loads the means
  stay within 0.7 mV of each other (vgn 774.5 to 775.2 mV, vgl 337.7 to 338.2 mV). With the dummy
  loads taken out, vgn runs from 787.3 mV at code 0 to 774.9 mV at code 31 and vgl from 328.3 to
  338.1 mV, 12.7 and 9.8 mV apart.
- **Units at their margins, once more.** Three resizings were run at slow on the gated pump. PMOS
  units of 24/1 µm alone raise the sources' margin at 0.85 V from -72.6 to -39.8 mV, because the
  kit's saturation voltage of the unit stays at 0.18 V. Units of 24/1 µm with 2 µm PMOS switches
  and the rails moved by longer rppd (vgl rail 24 µm, vgn rail 15 µm) met every margin at the
  operating point with at least 58 mV, but the charge slope at code 31 and 0.85 V fell to 23 µA
  and the bench stopped. With 20 and 14 µm rails every margin was at least 50.9 mV, the zeros at
  slow spread from -22.3 to +15.7 ps, and the slopes at 0.85 V fell to 66, 101 and 106 µA at codes
  0, 16 and 31, 0.28 to 0.70 of those at 0.60 V. At slow and 0.85 V the PMOS unit and its switch
  share 0.29 V. A unit 50 mV above its 0.18 V saturation voltage leaves the switch 60 mV, so the
  switch works in triode, pu follows vctrl and the dump node, and the cascode that holds the gain
  is gone at the top of the window. None was kept, and the landed units keep their sizes.
- **Spread under mismatch with gated drivers.** The 30 seeds at typ on the gated pump
  (`signoff sim signoff/pll.toml pump --corner typ --samples 30` on 15e695c) give each point a
  sigma of 9.4 to 12.6 ps, against 7.3 to 9.1 ps with the shared drivers, and the row's band is
  -54.3 to +38.5 ps (was -84.8 to +63.9 ps). The farthest point still changes sign between seeds,
  because the nominal zeros at typ lie only 3 to 8 ps below zero. Code 0 spreads most (12.1 to
  12.6 ps against 9.4 to 9.9 ps at codes 16 and 31), where the base group's own stages, a slice of
  0.4 or 0.25 µm for each of its 8 units, carry the whole edge alone. Each switch gate was driven
  before by one inverter of 8 µm for all 39 units. The drivers' gate area belongs to the timing
  path that the matched detector is sized with. `make pump-slow-samples` on 15e695c ran the same
  seeds at slow and at slow with -40 °C: each point's sigma is 13.4 to 18.1 ps at slow and 13.6
  to 15.9 ps at slow with -40 °C (10.2 to 15.4 and 9.9 to 15.5 ps with the shared drivers), widest
  at code 0 and 0.35 V, and the row's band is -80.5 to +48.5 ps and -76.0 to +68.6 ps. The target
  exits with an error there, since `signoff sim` does so for a missed row.
- **Detector load of the gated drivers.** The pump's first stages were drawn twice as wide to
  drive the gated stages and their dummies, so each detector output now charges 8 to 10 fF a volt
  of pump gate in one rising edge, against 4 to 5 fF before (scratch transient at typ). The model
  doubles the load that stands in for the pump (20 to 40 fF), and its detector edge term at slow
  grew from 788 to 1092 fs. The jitter at slow reads 1.452 ps against 1.5 ps and the 1.2 ps
  stretch, against 1.242 ps before (`signoff sim signoff/pll.toml model --corner slow` on
  15e695c). The detector's own gate area is the lever, with the matched detector.

- **Matched detector, fb edge and driver fingers.** Scratch runs of the pump bench's held zero
  at the N = 25 lock point (schematic) found what moved the loop's settled phase away from the
  bench's zero: the settling run's behavioural fb edge (a tanh of the same middle slope) moved the
  zero by -4.5, -5.0 and -3.6 ps at typ, slow and fast, and the PLL's 2 fF route loads on the
  detector outputs, missing from the bench, by -1.0 to -2.4 ps. The real divider's fb edge, 123 and
  168 ps from 10 to 90 % at typ and slow, moved it by -43 ps at slow with the old detector and
  -55 ps with input stages, since an inverter's delay follows its input's slope. The divider now
  ends in a two-inverter driver (fb rises in 24 ps at slow in the divider bench), the settling
  run's fb is a 50 ps ramp like the bench's, and the bench carries the route loads. The detector
  has one input stage on ref and one on fb, and its flip-flops, reset path and first output
  inverters four times the gate area. With its last stages and the pump's first stages also four
  times wider, the zeros moved 20 ps across the vctrl window at slow, so both keep their sizes.
  The kit's mismatch draws width and length offsets once an instance whatever its multiplier, so
  the gated drivers' m = 8 slices of 0.15 um carried 2.7 % of width spread; they are now single
  multi-finger devices. Results (signoff sim on the working tree, schematic): zeros -2.7 to -6.8
  ps at typ, -8.7 to -14.2 at slow, -1.1 to -4.9 at fast; 30 samples at typ give a sigma of 7.6
  to 9.7 ps by point and a band of -39.6 to +28.6 ps (met, 0.4 ps inside); settled_vs_pump -0.75,
  -0.99 and -0.22 ps at typ, slow and fast; at slow the loop locks within 10.4 ps with 12.2 %
  agreement, and the jitter is 1.319 ps (pfd 955 fs, pump bias 571 fs, divider 669 fs, against
  1092, 658 and 653 before). Not run on that circuit: make pump-groups, make pump-slow-samples,
  the crossings.
- **The model stopped on the four-fold detector's first output inverters.** The clean-clone CI run
  on 2eb6d48 failed after 3341 s: the model bench stopped at typ and at fast with "noise density
  has not fallen by the top of the band". With the first output inverters (8/4.8 um) driving the
  second ones (4/2 um) at a fan-out near one half, the held output node's pole lay near 3 GHz, and
  10.4 % of its noise lay between 10 and 100 GHz at typ against the model's 10 % (the share that
  bounds what the band leaves out above 100 GHz). At twice the minimum size (4/2.4 um) the share
  is 7 % at typ and 8.5 % at fast, but the pump bench's zeros moved by about -4 ps at typ and -6
  ps at slow (-7.0 to -11.0 ps at typ, -14.6 to -20.5 at slow, -4.0 to -7.9 at fast), so the 30
  samples at typ give -42.8 to +22.8 ps, against -39.6 to +28.6 ps at four times, and
  static_phase is listed as missed again. The same 30 seeds at slow give -64.8 to +27.2 ps (figure
  sigma 15.3 ps) and at fast -31.1 to +17.2 ps (signoff sim of the pump bench at each corner,
  schematic); the slow band had not been run on 2eb6d48.
- **The divider's loads were 5 fF in its bench and the model.** With the output driver in place the
  model's held stage at the divider's output, loaded by 5 fF, held 12.3 % of its noise in the top
  decade at fast. In the PLL fb carries 12 fF of route and two input gates, and the tap 8 fF of
  route and the counter's input, so both benches now load out with 20 fF and the tap with 12 fF.
  With 12 fF on the tap, which was the first TSPC cell's own output and the second cell's clock,
  the divider bench at slow counted ratios 17, 21 and 25 wrong at 6.916 GHz (5 wrong counts),
  so the divider failed at its top frequency in the PLL as drawn, unseen by a bench with 5 fF.
  A two-inverter tap driver now takes the tap off the cell's output (clk2). The divider bench
  counts every ratio at every corner again (divider_ratios 0; delay 968, 1336 and 717 ps at typ,
  slow and fast), the cal bench counts exactly at slow, and the model finishes at every corner
  (jitter 0.868, 1.306 and 0.563 ps at typ, slow and fast; signoff sim, schematic). On these
  circuits the loop bench meets every built row at every corner: settled_vs_pump -0.57, -1.22 and
  -0.06 ps, lock within 9.5, 16.8 and 6.5 ps, agreement 15.6, 12.4 and 15.6 % (typ, slow, fast;
  signoff sim, schematic).
- **Spread by point on the matched detector.** The 30 seeds of the pump bench at each corner on
  8caedb8 (`signoff sim` of the pump bench, schematic; `benches/pump_spread.py` over its sample
  logs) give each point's sigma as 7.4 to 9.5 ps at typ (widest at code 0), 10.2 to 13.3 ps at
  slow and 5.3 to 6.9 ps at fast, against 7.3 to 9.1 ps at typ and 10.2 to 15.4 ps at slow on the
  landed gated pump before. The aim was 6 ps at typ and 8.3 ps at slow. `make pump-groups` on
  8caedb8 (typ, 30 seeds, mismatch on one group at a time; the last four groups were run by the
  same `signoff sim` command beside the target's loop to finish in time, and
  `benches/pump_spread.py` read all seven) gives sigma by point: detector flip-flops, reset path
  and input stages 3.5 to 3.6 ps (3.7 to 4.2 before), detector output stages 3.3 to 3.4 (3.6 to
  3.9), pump drivers and switch rails 5.8 to 7.5 (5.2 to 6.3), unit sources 0.7 to 1.5 (0.8 to
  3.2), unit sinks and steering switches 2.2 to 4.6 (2.6 to 5.2), replica and its amplifier 2.1
  to 3.3 (2.6 to 5.5), the rest 0.1 to 0.3.
- **Floor of the static phase spread (analysis).** A stage's delay spread is its delay times the
  spread of its current, t × (gm/I) × σVt, with σVt = A/√(WL) and A = 3.9 mV·µm for the kit's
  NMOS and 2.2 mV·µm for its PMOS. At the detector's old minimum sizes (1 to 2 µm at 0.13 µm) that
  is about 6 % of a 20 ps stage delay, 1.2 ps a stage, over some ten stages on each of the up and
  down paths, which fits the 3.7 to 4.2 and 3.6 to 3.9 ps measured then. Four times the gate area
  with loads scaled should halve a group, but the groups moved only by 5 to 15 %: the flip-flop
  group now carries the two input stages, whose delay difference is the phase error itself and
  whose devices (1 to 6 µm) drive four-fold flip-flop inputs, and the output group keeps its last
  stages at the old size and its first inverters at twice. The largest group is now the pump's
  drivers and switch rails, 5.8 to 7.5 ps, not scaled with the detector: at four times the zeros
  moved 20 ps across the vctrl window at slow. In quadrature the groups give 8.3 to 10.3 ps by
  point, against 7.4 to 9.5 ps with every device's mismatch at once, so none of them alone brings a point under 6
  ps at typ: that needs the drivers' group near halved and the detector's input stages at four
  times as well. The delay that 250 MHz allows is not the bound: the detector's path and reset
  pulse take a few hundred ps of a 4 ns cycle, so gate area could grow another four times with
  loads scaled, at the cost of the divider's and reference's load, power and the drivers' effect
  on the zeros. With the present spread the row's band at typ is the figure's mean (-10.0 ps)
  less 3 times its sigma (10.9 ps), -42.8 ps, and at slow -64.8 ps.
- **Static phase met at typ with faster edges into the pump's gated stages.** The floor analysis
  above put the pump drivers' group first. Its common part is the first stage of each switch
  drive, which fans out to the gated stages' 38 µm of gate in about 70 slices of 0.15 to 0.4 µm,
  each slice's threshold spread reaching time through that edge's slope. The first stages went
  from twice to four times their first drawing (dn 2/6 µm, up 10/2 µm) and the detector's last
  stages from the first drawing to twice (up 1.6/3 µm, dn 5/2.2 µm), so every stage keeps its
  fan-out (10acdec). 30 seeds at typ: figure mean -9.6 ps, sigma 9.2 ps (10.9 before), band
  -37.3 to +18.0 ps, met (`signoff sim` of the pump bench at typ, schematic). Nine zeros -5.4 to
  -11.0 ps at typ, -12.9 to -22.4 at slow, -2.1 to -6.9 at fast, one sign. The pump's gain share
  fell from about 0.97 to 0.81 to 0.89 of the units at typ, nearer the trim's 0.86, and the model's
  PFD jitter term from 611, 958 and 389 fs to 265, 411 and 172 fs at typ, slow and fast (the up
  output's edge at slow is 3.8 V/ns, 2.0 with the last stages at their first drawing); the jitter,
  an estimate from device noise, is 0.687, 0.996 and 0.448 ps, and the 1.2 ps stretch is met at
  every corner. The transistor loop keeps every row: lock 8.4, 19.1 and
  4.4 ps, settled_vs_pump -0.7, -1.5 and +0.2 ps, model agreement 15.7, 13.2 and 15.5 %
  (`signoff sim` of the loop and model benches at each corner with `--samples 0`, schematic with
  `tank_tuning` extracted; the jitter from the model fed by those runs). `make pump-slow-samples` on 10acdec (30 seeds, schematic): sigma by
  point 8.2 to 11.7 ps at slow and 8.8 to 10.9 ps at slow with -40 °C, widest at code 0 (aim 8.3
  ps at slow, not reached); the row's statistic gives -59.1 to +14.6 ps at slow (-64.8 to +27.2
  ps on 8caedb8) and -48.7 to +28.4 ps at slow with -40 °C. The row asks its band at typ only; the
  target exits 1 because signoff sim reports these bands against ±40 ps. `make pump-groups
  PUMP_GROUPS="drivers_rails detector_outputs"` on 10acdec (30 seeds at typ, the two groups that
  the change touched): pump drivers and switch rails 3.3 to 4.8 ps by point (5.8 to 7.5 on
  8caedb8), widest at code 0, and the detector's output stages 2.8 to 2.9 ps (3.3 to 3.4). The other
  five groups were run afterwards on the same circuits, with the model change of 846d84d, which
  touches no pump deck (`make pump-groups PUMP_GROUPS="detector_flops sources sinks_switches
  replica rest"`, 30 seeds at typ, schematic, about 65 minutes on eight cores), so all seven
  groups are now from 10acdec's circuits. Sigma by point, after (8caedb8 before): detector
  flip-flops, reset path and input stages 3.5 to 3.7 ps (3.5 to 3.6), detector output stages 2.8 to
  2.9 (3.3 to 3.4), pump drivers and switch rails 3.3 to 4.8 (5.8 to 7.5), unit sources 0.7 to 1.5
  (0.7 to 1.5), unit sinks and switches 2.1 to 4.4 (2.2 to 4.6), widest at code 0, replica and its
  amplifier 2.2 to 3.2 (2.1 to 3.3), the rest 0.2 to 0.4 (0.1 to 0.3). The root sum of squares of
  the seven groups' widest sigmas is 8.8 ps, against the 9.2 ps figure sigma with all devices,
  which also holds the spread of the farthest point between codes; no group reaches the 6 ps aim
  by point alone, and the sinks and switches at code 0 and the drivers now lead beside the
  flip-flops.
- **The pump's gain failed at slow with -40 °C.** On 6d92ee2's circuits the loop and model benches
  at slow with -40 °C stopped at the pump's gain at a lock point (a charge slope of -33.3 µA against
  a pump current of 263.3 µA), and the pump bench stopped at code 31 and 0.45 V on ngspice's
  "Transient op failed, timestep too small" (`signoff sim`, schematic with `tank_tuning` extracted).
  Cause: the pump's decks found no operating point. With hold high and both clocks low, the reset
  AND's two series middles and the flip-flops' stack nodes float with every gate around them off;
  the gain deck's op then failed gmin and source stepping, and ngspice fell back to a transient op
  that drops the .ic lines, so the N = 25 run (code 15, 0.69 V) started at vctrl = 7 mV and measured a
  pump at its rail. The op alone of the same deck failed in the same way, and converged with a
  1 Tohm shunt on every node or with a start for those four nodes alone (scratch decks from the
  model bench's files). An earlier note here, that up rose 70 ps after dn in that deck, came from
  the run at 7 mV and says nothing of the lock point. Fix: every pump deck gives the four nodes a
  start (.nodeset at the values they settle to), a gain run whose vctrl does not start within 1 mV
  of its point fails, and so does a history that ends more than 150 mV from it (a history moves
  vctrl by up to 40 mV). On de0ccdb the three benches finish at slow with -40 °C: the pump's nine
  zeros within -14.7 ps, the loop's lock 16.8 ps, settled_vs_pump -3.2 ps, model agreement 14.2 %,
  the model's bandwidths 3.36 and 3.45 MHz and jitter 1.24 ps (estimate from device noise) (`signoff sim --corner slow --at
  temp=-40 --samples 0`, schematic with `tank_tuning` extracted). The model bench at fast with
  125 °C and 1.14 V still stopped on the DC sweep of the divider's held stage at clk1 ("trouble
  with node inp" at 0.46 V of the 0 to 1.14 V sweep), mended later (section Model).
- **Units left where the headroom puts them.** The plan asks for unit sources and sinks in moderate
  inversion rather than weak, because both the current mismatch (sigma(Vth) times gm/Id) and the
  current noise (which follows gm) grow with gm/Id. An operating point of single units at 12.5 µA
  (a scratch deck of the kit's models, diode-connected, on the pump bench's typ and slow headers)
  shows where they sit.

  | Unit (W/L in µm) | gm/Id at typ | Vdsat at typ | gm/Id at slow | Vdsat at slow |
  |---|---|---|---|---|
  | PMOS 6/0.5, landed | 10.9 /V | 0.175 V | 9.1 /V | 0.214 V |
  | PMOS 48/0.5 | 19.7 /V | 0.121 V | 15.7 /V | 0.153 V |
  | PMOS 2/0.5 | 6.9 /V | 0.247 V | 5.8 /V | 0.296 V |
  | PMOS 2/1.5 | 4.1 /V | 0.380 V | 3.4 /V | 0.451 V |
  | NMOS 8/2, landed | 12.5 /V | 0.162 V | 9.2 /V | 0.213 V |
  | NMOS 32/2 | 19.9 /V | 0.127 V | 14.6 /V | 0.166 V |
  | NMOS 2/2 | 7.0 /V | 0.248 V | 5.2 /V | 0.327 V |

  The landed units are in the upper part of moderate inversion already, not in weak inversion as
  the pump's netlist said (its comment is corrected). Going further toward strong inversion costs
  saturation voltage that the window does not have. At slow and 0.85 V the PMOS unit and its switch
  share 1.14 - 0.85 = 0.29 V, and the landed sources are already 72.6 mV into triode there. A 2/0.5
  unit would need 0.296 V for itself alone, about 80 mV more, and a 2/0.5 sink at 0.35 V 0.327 V
  against 0.213, with the landed sinks 22.3 mV into triode. It would lower the unit's current noise
  by about 2 dB (gm down to 0.63 of the landed unit's), and at the same gate area its current
  mismatch falls only with a longer channel, whose saturation voltage (0.45 V at slow for 2/1.5)
  fits neither end of the window. Wider units go the other way. They buy 50 to 60 mV of headroom at
  gm/Id 15 to 20 /V, with about 2 dB more current noise and larger pu and pd nodes, which carried
  the idle groups' charge that set the code 0 zeros in the 24/1 µm resizing above. So the units keep
  their sizes and `pump_unit_margin` stays a known miss. The lever left is more headroom, a
  narrower vctrl window than the plan's 0.35 to 0.85 V, which the oscillator's bands and overlap
  would have to pay for.

- **Static phase under mismatch missed at slow.** With the row's 30 samples at typ, slow and fast,
  the CI run on 08b36d5 gave -59.1 to +14.6 ps at slow. Two parts set it. The nine zeros without
  mismatch sat at -12.9 to -22.4 ps at slow (-5.4 to -11.0 at typ), and each point's sigma was 8.2
  to 11.7 ps at slow. Cause of the first part (a scratch copy of the bench's window deck at code 16
  and 0.60 V, the steering pairs' gate crossings timed from each input's edge and from reset): at
  aligned edges the up pulse at the steering switches outlasted the dn pulse by 8.4 ps at typ and
  11.5 ps at slow, because the up pulse ended 22 ps after the dn pulse behind reset at slow while
  it began only 10.6 ps after it. Its end waits on upb_1 falling through the 2 µm pull-down of the
  upb first inverter.
  - Attempt 1, landed (9a7bb34): that pull-down at 2.8 µm ends the up pulse 15 ps sooner at slow.
    The nine zeros (pump_static bench at each corner on 9a7bb34's circuits, schematic) are 0.0 to +5.6 ps at typ, -5.6 to +4.8 ps
    at slow and +0.5 to +5.0 ps at fast, within the plan's ±10 ps of systematic error at every
    corner; at 4 µm they were +7.0 to +12.5, +4.2 to +16.1 and +5.4 to +9.7 ps. The 30 seeds at
    slow (`signoff sim` of the pump bench, schematic) give each point a sigma of 8.1 to 11.6 ps,
    widest at code 0, and a band of -47.1 to +51.9 ps (figure from -25.8 to +30.2 ps, sigma 16.5):
    the zeros now straddle zero across the window (-5.6 ps at 0.35 V, +4.8 ps at 0.85 V), so the
    farthest point changes sign from seed to seed. Moving the CI run's samples on 08b36d5 by each
    point's change of nominal zero predicts -49.1 to +52.2 ps at slow (the run: -47.1 to +51.9),
    -23.3 to +36.0 ps at typ and -16.3 to +27.1 ps at fast, and any fraction from 0 to 1.2 of that
    change leaves the slow band at least 49 ps from zero on one side, so no placement of the zeros
    alone meets the row at slow: the spread must fall by about a third. The 30 seeds at typ and
    fast give -23.0 to +35.7 ps and -16.0 to +26.9 ps, met. The pump's gain stays within 0.1 to
    1.8 points of its share before, and the loop and model benches meet every built row at typ,
    slow and fast: lock within 4.5, 0.8 and 3.3 ps (18.0 ps at slow before), settled_vs_pump
    -0.86, -1.20 and +0.04 ps, agreement 5.9, 6.4 and 11.7 %, jitter 0.645, 0.944 and 0.431 ps
    (estimate from device noise), reference spur -94.6, -86.1 and -93.4 dBc (`signoff sim` with
    `--samples 0`, schematic with tank_tuning extracted; jitter and spur from the model fed by
    those runs). The static deck at the crossings gives +3.5 to +10.5 ps at slow with -40 °C
    and -6.0 to +7.5 ps at fast with 125 °C and 1.14 V. `make pump-slow-samples` on d497c18 (the
    pump circuits of 9a7bb34, 30 seeds, schematic) repeats the slow band to the printed digit and
    gives -22.7 to +48.5 ps at slow with -40 °C (-48.7 to +28.4 ps before), where the nine means
    all lie above zero, +6.0 to +13.3 ps, and each point's sigma is 8.5 to 10.6 ps; the target
    exits 1, as signoff sim reports both bands missed.
  - Allocation at slow on that circuit (20 seeds a group, a scratch copy of the static deck at code
    0 and code 16, 0.60 V, schematic; sigma at code 0 / code 16): detector flip-flops, reset path
    and input stages 3.4 / 3.5 ps, detector output stages 3.9 / 3.9, pump drivers and switch rails
    6.2 / 5.1, unit sources 1.9 / 1.2, unit sinks and steering switches 7.5 / 3.9, replica and its
    amplifier 2.9 / 3.3, the rest 0.2 / 0.2. Within the sinks and switches the base group's NMOS
    steering pair alone gives 6.4 / 2.2 ps, its PMOS pair 3.0 / 1.0 and the sinks 1.3 / 0.8: code 0
    runs on the base group's 8 µm switches alone, whose threshold spread at 0.13 µm is 3.8 mV.
  - Attempt 2: the base group's four steering switches and their gated stages four times wider
    (32 µm switches). Sigma at slow fell from 11.0 to 8.4 ps at code 0 and from 8.1 to 7.4 ps at
    code 16 (30 seeds, the two points, scratch copy of the static deck, schematic), but the code 0 zero at 0.85 V went to -42.3 ps at slow and
    the one at 0.35 V to +13.5 ps: at the window ends the wider, weaker-driven switches leave
    saturation and carry charge between vctrl and the dump node. Twice as wide gave -24.4 ps there;
    twice as wide and twice as long put code 0 at +3.6 to +34.9 ps at slow, and the NMOS pair alone
    four times wider at +32.6 to +42.1 ps, because the base group's edges then leave the other
    groups'.
    Not kept.
  - Attempt 3: less make-before-break overlap, the first stages' weak devices twice as wide (dn
    pull-ups 4 µm, up pull-downs 4 and 5.6 µm). Sigma at slow 10.3 / 7.7 ps at the two points (30
    seeds, the same scratch deck, schematic), little better, and the zeros spread to -26.3 to -3.2
    ps at slow across the window (pump_static bench at slow, schematic). Not kept.
  - How the base group's NMOS pair sets code 0: 60 fF more on its pd node raised that pair's
    share at slow from 6.4 to 9.9 ps (20 seeds, scratch copy of the static deck at code 0 and 0.60
    V, schematic). The two switches hold pd at levels that differ by their threshold difference,
    and the node's capacitance carries that step into vctrl every cycle, so most of the share is
    charge rather than timing.
  - Attempt 4: every NMOS steering switch, its dummies, the replica's NMOS switch and the vgn rail
    diode at 0.2 µm instead of 0.13 µm, at 0.625 of the width, so that the gate area stays and the
    switches' gate-source voltage at their current density moves by at most 24 mV at the five
    corners and crossings (kit models, single devices at 100 µA). At slow the base NMOS pair's
    share fell from 6.4 to 5.0 ps and all devices' sigma at code 0 from 11.8 to 11.3 ps (the same
    20 seeds, the same scratch deck); the nine zeros without mismatch moved to -2.4 to +7.1 ps at
    slow (pump_static in a scratch copy at each corner, schematic). Not kept: too little.
  - Attempt 5: attempt 4 with the up drivers' gated NMOS stacks on vgl at 0.2 µm the same way:
    11.2 ps at code 0, and the zeros at slow moved to +0.8 to +14.0 ps. Not kept.
  - Attempt 6: the same switches, dummies and diode at 0.2 µm and 1.25 times the width, twice the
    gate area, with the rail diode at the same density so that pd stays 0.2 V from ground. The
    drivers then carry twice the gate charge: the zeros at slow fell to -52.5 to -19.1 ps and the
    sigma at code 0 rose to 13.7 ps. Not kept.
  - Cause of the spread left: the kit's mismatch model draws each instance's gate length with a
    sigma of 2 nm whatever its width. At 0.13 µm that moves an NMOS near threshold (0.55 V at
    slow, 125 °C) by 3.0 % of its current and a PMOS at full drive by 1.8 %, against 0.2 % and
    0.7 % at 0.25 µm (kit models, single devices), so a device drawn wider at minimum length keeps
    that part of its spread. With the length spread set to zero in a scratch copy of the kit's
    mismatch parameters, sigma at code 0 and slow falls from 11.8 to 9.1 ps; with the length
    spread alone it is 6.4 ps, from the detector 2.9, the pump's drivers and rails 2.1, the sinks
    and switches 2.8, the replica 1.3 and the sources 1.0 ps (20 seeds a run, so the groups'
    variances do not add up exactly). The timing path drawn four times wider at minimum length
    therefore cannot halve its spread in this kit. A longer channel does not cure it either where
    a stage drives the next stage's gates (an estimate, not run): at 0.18 µm a PMOS keeps about
    half the relative spread, but drawn 1.4 times wider to keep its current it doubles its gate
    load, so each stage's delay, and its spread in ps, stay about as they are; only stages that
    drive a fixed load, like the steering switches of attempt 4, gain. Since even without the
    length spread the sigma at code 0 (9.1 ps) is above the 8.3 ps by point that the plan's band
    needs, the row at slow needs a timing path with fewer or faster stages at slow, with the up
    and dn balance redone. That is a redesign of the detector and the pump's drivers, not done
    here.

## Bias

- **Reference current rang in transient.** iref alternated by ±1 % from one time step to the next
  under trapezoidal integration, while the operating point was clean. The ringing was numerical, so
  the bias block's own transients use gear integration.
- **Reference amplifier phase margin.** With 1 pF of compensation the margin was 54° at fast. The
  capacitor was raised to 2 pF, which gives at least 64° at every corner and crossing run.

## Buffer

- **First cut stuck at a rail.** A CML input stage, AC-coupled self-biased restore inverters and a
  4/10/25 chain into 150 fF switched rail to rail only at fast. At typ, slow and slow at -40 °C the
  output sat at one rail. The FO4 delay is 54 to 58 ps at typ and 75 to 79 ps at slow against a half
  period of 80 ps, and an inverter's gain at 6.25 GHz is only 1.25 at fan-out 1 (typ), so extra
  stages cannot restore the CML swing. The working window of restore bias at typ was 20 mV wide.
- **Output fed back to the restore inverter.** The loop relaxation-oscillated near 700 MHz and was
  dropped.
- **Cross-coupled inverters between the two restore outputs.** They latched and were dropped.
- **AC coupling and self-biasing every stage.** The duty cycle held near 52 %, but each stage lost
  swing and the output reached only 0.4 to 0.5 V peak to peak at typ.
- **Short runs misled.** The AC couplings settle with a time constant near 5 ns, so 8 ns runs showed
  duty cycles that were not in steady state. Buffer runs last 30 ns.

- **CML-then-CMOS chain did not hold at every corner.** Six variants were tried: AC-coupled
  self-biased inverters after two CML stages, a DC-coupled first inverter, a split-gate first
  inverter with fan-out 1.5 and 1.25, complementary chains with cross-coupled inverters, and a duty
  loop on the first stage's bias. The best held at slow and -40 °C but gave 57 % duty at typ, 45 %
  at fast and a stuck output at slow. With an ideal rail-to-rail input, a fan-out 1.5 chain loses its
  fifth stage at ss, 1.14 V and -40 °C, while fan-out 1.2 holds.

- **Tank-driven chains ran below the input rate at slow.** Inverters DC-coupled to the tank, with
  each run of three stages biased from its own output and weak keepers between the two chains,
  switched rail to rail at typ, fast and fast with 125 °C, but at slow only 5 to 8 times in 5 ns
  instead of 31. At ss and 1.14 V an inverter's gain near its trip point is below one at 6.25 GHz
  (0.60 V in gives 0.53, 0.46 and 0.34 V over three stages), so only an input already near rail to
  rail is restored. The bench's rise count caught runs that a swing and duty check had passed.

- **The benches drove the buffer from a sine of 0.4 V a side.** The tank's own waveform is much
  larger, because the complementary core swings each side from near vss to near vdd: 0.008 to
  1.073 V at slow, -0.019 to 1.115 V at slow with -40 °C and -0.030 to 1.189 V at typ. The buffer
  bench and the buffer study now replay the tank's last period, taken from an oscillator run at the
  same corner with `tank_tuning` extracted, as seven harmonics through 50 ohm.

### Buffer study

`make buffer-study` on b8702f3 drives each candidate with the tank's own waveform. Each front end
feeds the chain's first AC-coupled stage, and the chain is the product's (fan-out 1.2 from a 4.5 µm
NMOS, eleven stages into 150 fF). The plain chain has only its first stage coupled, and the restored
chain couples every second stage and biases it from its own output.

| Figure | slow | slow, -40 °C | typ |
|---|---|---|---|
| Tank swing a side (V) | 0.008 to 1.073 | -0.019 to 1.115 | -0.030 to 1.189 |
| CML pair with a 2 mA mirrored tail, output (V) | 0.314 to 1.012, chain runs | 0.224 to 1.014, chain stops | 0.244 to 1.020, chain runs |
| CML pair without a tail, output (V) | 0.130 to 0.959, chain runs | 0.096 to 0.975, chain runs | 0.096 to 0.973, chain runs |
| Self-biased inverter on 54 fF, output (V) | 0.383 to 0.761, chain runs | 0.356 to 0.777, chain stops | 0.318 to 0.859, chain runs |
| Smallest sine a side for 90 % swing, restored chain (V) | 0.25 | 0.45 | 0.25 |
| Smallest sine a side for 90 % swing, plain chain (V) | none up to 0.55 | none up to 0.55 | 0.25 |
| Width of a 72 ps pulse after 11 stages, plain chain (ps) | stops after 9 stages at 134.6 | stops after 8 stages at 133.5 | 81.9 |
| Largest change a stage, plain chain (ps) | 21.3 | 20.6 | 5.1 |
| Width after 11 stages, restored chain (ps) | 79.4 | 79.1 | 79.2 |
| Chain power and switched capacitance | 8.21 mW, 1.01 pF | 8.30 mW, 1.02 pF | 11.12 mW, 1.24 pF |

At slow a plain inverter stretches the pulse by 5 to 6 ps a stage, and the step grows as the pulse
moves off 50 %, so a plain chain stops within nine stages from any input. A stage that is coupled
and biased from its own output holds the gate at the output's average, which brings the pulse back
to the half period every second stage. The restored chain then needs 0.9 V peak to peak at -40 °C,
which only the CML pair without a tail delivers. A tail mirrored from the bias sits in triode at
ss, because the tank's common mode is 0.54 V, and it cuts the swing to 0.79 V. The study selects
that pair and the restored chain. The chain's switched capacitance at typ is 1.24 pF, close to the
1.3 pF estimate, and the whole buffer takes 13.2 mW at typ in the buffer bench.

- **First cut of the new buffer.** An 8 µm pair with a tail mirrored 40 times from the bias,
  0.78 kohm loads, a chain from a 3 µm NMOS with thirteen stages and 3 ns bias time constants ran
  at typ (50.7 %) but gave 42 % duty at slow and stopped at slow with -40 °C in the 30 ns bench.
  The tail sat at 0.03 to 0.14 V, and the CML output reached only 0.56 to 1.13 V. Dropping the
  tail, 1.25 kohm loads, a 10 µm pair, a chain from 4.5 µm and 1.5 ns time constants fixed both.
  An 8 µm pair, which would load the tank with the 15 fF of the old estimate, stopped at -40 °C
  again. The pair loads each tank side with 17.5 to 20 fF, and the benches' tank load estimate for
  the buffer is now 20 fF.
- **A coupled second stage.** Coupling and self-biasing the first two stages made -40 °C worse,
  because the first stage's output does not reach the rails there and the coupling loses more.

## Loop

- **Loop unstable with the pump's replica loop in it.** The first settling run (pump code 13, 262 µA)
  overshot to -78 ps and then oscillated with growing amplitude near 7 MHz, although the linear loop
  has a 2.6 MHz crossover and 61° of margin. Each pump pulse moved vctrl by about 40 mV, and the
  replica amplifier, which compares the replica with vctrl, answered within a few reference cycles.
  Its lag turned the vctrl ripple into up/down mismatch of up to 200 µA that followed vctrl from
  several cycles before, which is a positive feedback path. The replica amplifier now sees vctrl
  through a 0.5 µs rppd and cap_cmim low-pass, so it tracks only the settled control voltage, and
  the same run settles without ringing.
- **Behavioural oscillator ran the wrong way below its lock voltage.** ngspice's pow() takes the
  magnitude of a negative base, so the fitted tuning polynomial gave a rising frequency on both
  sides of the lock point and the settling run ran away. The bench now writes the polynomial in
  Horner form.
- **No operating point for the whole PLL at slow and fast.** The transistor run stopped before its
  first time step at slow and fast. A bisection at slow showed that the oscillator and the divider
  each converge alone but not together, and nodesets on the CML latches, a 10 GΩ shunt, other
  iteration limits, KLU and the transient operating point with 100 ns steps all failed. The loop deck
  now takes the divider bench's start, which also sets every TSPC node by .ic, and the operating
  point converges at slow in 8 s.
- **Sign read from ripple.** The first transistor run read the correction sign from two vctrl
  samples, which 40 mV of ripple at twice the oscillator frequency decided. The sign now comes from
  the charge that the pump puts into the loop filter over the first reference cycle, with vctrl
  averaged over whole ripple periods.
- **Wrong first edge paired at slow.** The phase errors paired the first reference edge after release
  with a divider edge from before it, which read 82 ps for a 50 ps start. Only divider edges after the
  release are paired now.

- **Whole-PLL oscillator off the osc bench's curve.** Started at the osc bench's lock voltage, the
  whole transistor PLL ran about 0.1 % off target (its real divider, buffer and counter loads differ
  from the bench's estimates), so the phase error of the N = 25 run grew from 50 to 73 ps over ten
  cycles and the model comparison read 93 %. The held start now measures the oscillator's frequency
  and the released run starts at the vctrl that cancels the offset; the same runs then fall from 52 to
  27 ps.
- **First correction near zero at slow.** The loop settles 54.8 ps early at slow, so the N = 24 run's
  50 ps lead lay near the pump's own zero and its first cycle put +2.1 fC into the filter, the wrong
  sign. The transistor runs now start 50 ps either side of the settling run's settled phase, which is
  the lock point of that corner, and the sign is judged against that distance.
- **Oscillator bias not settled in the transistor runs.** The varactor bias nodes rectify the tank
  swing and drift for about 20 ns after a start from the operating point. The oscillator alone at typ,
  band 8 (a scratch deck of the schematic), ran at 6.2586 GHz over its first 3 ns and at 6.2565 GHz after 20 ns (-330 ppm). The held start
  read the early frequency, so the released run went about 300 ppm slow, and the N = 25 run's phase
  error stalled for two cycles while the N = 24 run's fell fast (model comparison 19.6 and 12.6 % at
  typ, 29.8 and 9.9 % at slow). The oscillator alone now runs 30 ns at the corrected vctrl first, its
  settled inner nets start the released run by .ic, and its drift is taken out of the start vctrl. With
  the same circuits the comparison became 8.9 and 6.1 % at typ and 19.4 and 4.1 % at slow (worked from
  the runs' phase errors with the model's printed parameters, not a bench figure).
- **Slow path from vctrl to frequency.** The comparison at slow was still 19.4 % for N = 25, because
  the oscillator answered a vctrl step only in part at once. A 10 mV step on the oscillator alone
  (scratch decks of the schematic, typ band 8 and slow band 11, after 40 ns of settling) moved the frequency by 44 and 37 % within
  1 ns and 64 and 57 % within 4 ns. The 10 µA follower of the upper segments had its pole near 25 MHz,
  and every varactor gate followed the channel by about 20 % and recovered through a ladder tap
  in about 10 ns. Together they took about 5° from the loop at 3 MHz, which the model did not hold.
  The follower now runs at 80 µA at the same current density, so vf keeps its voltage, and each
  ladder tap holds 0.5 pF. The same step now reaches 79 and 77 % within 2 ns and 93 and 92 % within
  8 ns, so about 2° is left at 3 MHz.

## Counter and monitor

- **Clear left static bits at 1.** The master latch was cleared through a NOR, so when clear fell with
  a bit's clock high the master passed a 1 into the slave, and the count read 8184 instead of 0. The
  master now clears through a NAND with the inverted clear.
- **Retiming on the falling edge was too slow.** A second TSPC stage on the falling edge moved the
  enable about 340 ps after a tap fall at slow, just past the next rising edge at 1.77 GHz, and its
  floating output sagged to 0.85 V. A static latch that is open while the counted clock is low
  replaced it.
- **Charge sharing into the latch.** The latch was fed straight from the TSPC sample's floating
  output, and enable stuck at 0.41 V while fb was counted at slow. A static inverter now sits between
  them.
- **A TSPC bit counted the edge made by clear.** Clearing bit 0 raises bit 1's clock, and that edge
  was held on node x and counted when clear fell. clear now also pulls x low and holds y high.
- **Force gate too weak at slow and -40 °C.** At 0.60 V both devices of the pump's force_mid gate are
  near threshold there, so it is about 20 kΩ and vctrl is still 14 mV off after 1 µs. It is listed.

## Controller

- **Spurious window after a restart.** A search rerun in the same cycle as the end of a lock window
  could leave a count start pending, which opened a 2048-cycle window during the search settle. A
  restart now clears the pending start and stops the gate sequencer.
- **Cut windows judged as wrong widths.** The testbench flagged gate widths of 1382, 1256 and 253
  cycles, which were windows cut short by a restart and discarded by the controller. The plant now
  judges only windows that finish.
- **Drift test chose another band on the fast plant.** The drift kept running during the rerun
  search. The plant now holds the drift once lock is lost.

## Model

The figures in this section come from `signoff sim signoff/pll.toml model` at the corner named, that is from the
model fed by schematic block runs.

- **Pump gain differs across corners.** The pump's incremental gain is 0.69, 0.86 and 1.06 of
  (8 + code) × 12.5 µA at slow, typ and fast, so the bandwidth spread from 2.10 to 2.83 MHz with the
  first trim constant. The constant was moved to centre the spread.
- **vctrl capacitance above plan.** The held pump's output adds 211 to 358 fF and the varactors 208
  to 236 fF, so vctrl carries 1.36 to 1.47 pF against the planned 1.25 pF, and the phase margin is
  57 to 60° instead of 62°. It stays above 55° over the bandwidth window, so the filter was kept.
- **Buffer noise at its resting point was unusable.** The self-biased buffer held at rest for .noise
  gave 7.6 ns over its slew rate, and a 6.25 GHz sine did not make it toggle within 60 periods outside
  the loop.
- **Edge jitter counted inverters only.** The first edge estimate took only static inverters, so
  the PFD's flip-flops and reset gates, the CML latches, the converter pair and the TSPC stages were
  missing and the jitter read 0.75 ps at typ. Every stage on each block's timing path is now held at
  its switching point (CMOS gates and clocked stages at their trip point, pairs at their balance) and
  the jitter reads 0.86 ps at typ and 0.55 ps at fast.
- **CML noise above the band.** The noise of the resistor-loaded pair outputs had not fallen by
  100 GHz. Their pole is near 5 GHz, so 17 to 20 % of their noise lies in the top decade, and the
  edge timing refused them under a 10 % rule. The models have a floor of about 3e-10 V/√Hz beyond
  100 GHz, so the band can't be widened. Pair stages accept up to 30 % in the top decade, each stage
  line prints its share, and the part above 100 GHz (under 4 % at typ) is left out.
- **Clocked arcs with no DC point.** An edge that reaches its node only while the opposite network
  is off (the PFD flip-flops' clock edges, TSPC clock to q) can't be held at a DC point in ngspice.
  These arcs are listed by the bench and left out; the same nodes are counted through their static
  arcs. The detector's arcs are now timed as they switch (next entry); the divider's TSPC clock to q
  and the buffer's CML pair are still left out, which the pending list holds.
- **The detector's edge term was neither a bound above nor below.** Held at DC trip points, the
  detector's term left out the flip-flops' clocked arcs and the input stages (the counted path
  started at reset and followed only the static arcs), so a leading edge of up or dn had no term of
  its own, and it divided each stage's noise by the slower of its two edges, which for the set nodes
  is the precharge through two series PMOS, about three times slower than the falling edge that
  reset drives. Fix: the model bench walks each edge of up and dn back through the input that
  switched last before each stage's crossing (leading edges to the ref and fb ports, through the
  input stages and the clocked arcs; trailing edges to reset, through the set nodes' falling edges),
  holds each stage's output at its crossing through a noiseless sense resistor with every other
  node of the detector where the transient had it, and integrates the stage's noise current over
  the edge: (window / current)² through a sinc² of width 1 / window, the window being the half
  swing over the crossing's slope, flicker kept at low offsets. Each stage line prints its current,
  slope and the capacitance that they imply (13 to 60 fF at typ, the outputs 48 to 50 fF with the
  pump's 40 fF). The up output's rising edge, from its narrow pull-up, is the largest single term,
  177 fs at typ and 294 fs at slow of the edges' 238 and 403 fs. The jitter terms, an estimate from
  device noise, by `signoff sim` of the model bench at typ and slow on 846d84d (schematic with
  `tank_tuning` extracted): PFD 265 -> 102 fs at typ and 411 -> 164 fs at slow (the CI run on
  8bd2025 before); the pump bias term is the same circuit's, 448 fs at typ and 577 fs at slow; the
  jitter 0.687 -> 0.642 ps at typ and 0.996 -> 0.922 ps at slow.
- **The detector's shortest edge at fast outran the noise band.** In the clean-clone CI run on
  5641730 the model bench stopped at fast: the switching edge timing then asked the band's top
  (100 GHz) to lie at least 1 / window above zero, and a detector stage at fast switches in under
  10 ps of window. The tail beyond the band had been taken as the sinc²'s mean of one half, which
  holds only well past its first lobe. Fix (e199a9a): the white density at the band's top is carried
  through the sinc² beyond it in closed form (sin²(x0) / x0 + π / 2 - Si(2 x0), over π window), and
  that tail may hold at most 30 % of the edge's noise; tests with 8 and 20 ps windows give the white
  answer within 0.5 %. The detector's term at typ moved from 238.42 to 238.35 fs of edge noise, and
  the fast corner times every edge (a scratch run of the detector's edges alone at fast).
- **No operating point for a held converter stage at slow and -40 °C.** At the cold crossing the
  .noise run of the divider converter's third stage, held at its trip point, found no operating point
  within 16 minutes, so the model bench did not finish there. The other crossing and the three
  corners finish. With the faster converter of 24bc52e the bench finishes at slow and -40 °C
  (model bench on d7efed9), but at fast with 125 °C and 1.14 V the DC sweep of the converter's last
  stage, held from its third stage, finds no operating point instead. That was listed until it was
  mended (below).
- **The model drove the buffer from a 0.4 V sine.** At slow and -40 °C the buffer's output then
  stopped in the model's edge deck and the jitter had no figure, although the buffer bench, driven
  by the tank's own waveform, switches there. The restored chain needs about 0.45 V a side at -40 °C
  (buffer study). The model now takes the tank's waveform from an oscillator run at the corner.
- **Edge noise of the new buffer failed the band check.** Held at its trip point, a coupled buffer
  stage has its bias resistor on its output, and a stage that drives a coupling cap sees the next
  stage's resistor through it. Both keep 10 to 18 % of their noise in the top decade of the band,
  against 10 % for an inverter, so the model bench stopped at slow (before the CI run) and at fast
  (CI run on 659cc94). Such stages now take the 30 % of the resistor-loaded pairs, and the model
  bench finishes at every corner (model bench at fast after the change: jitter 0.547 ps, buffer
  term 29 fs).
- **The model bench stopped at the hot crossing.** At fast with 125 °C and 1.14 V the DC sweep of
  the divider's held stage at clk1 (the converter's output) failed at 0.46 V of its sweep with
  "trouble with node inp", from either direction. The sweep carried the whole divider with it, and
  part way through the first TSPC cell's floating nodes, the TSPC chain behind it and the modulus
  feedback into the CML cell changed state together, where ngspice found no operating point. The
  clk1 transfer itself is smooth there: a 1 mV sweep gets past the jump and puts the trip at
  0.59225 V. Fix: each held stage's trip-point sweep holds the outputs of the stages that it drives
  at the rail nearer their median in the block's transient, since the swept output reaches them
  through their gates alone. A first try held them at their median levels, and the sweep of the
  converter's second stage then failed at its first point, because a level between the rails
  leaves the next stages half on. The trip at clk1 moved by less than 3 µV against the 1 mV sweep
  with the divider free, the noise decks at the trip points keep the whole block free, and the
  model bench's figures at typ, slow and fast equal those of the CI run on 9ae4288. The bench now
  finishes at both crossings (jitter 0.586 ps hot and 1.020 ps cold, an estimate from device noise;
  crossing record, section Model at both crossings).

## Controller flow

- **The flow raced under CI's make.** The flow bench passed when run alone, but in the CI run on
  9cef907 the flow's make stopped at once with "No rule to make target 2_1_floorplan.sdc", because
  it inherited the job flags of CI's `make -j` through the environment and built its two goals in
  parallel. `flow/run.py` now drops those flags, and the flow ran clean with them set (0 violations,
  slacks 0.1805 and 0.1157 ns).

## Oscillator regulator

The figures in this section come from `signoff sim` of the named bench at the corner named, with
`tank_tuning` extracted and every other block from its schematic, or from scratch decks of the
regulator alone into the oscillator's average current and conductance (8.7 mS, 1.5 to 4.5 mA),
where the text says so. The first regulator's runs were made on the circuit of 281d0e8, the
reworked one's on 7c5e979 and the landed one's on c4b8ca5, each before or at that commit; the CI
runs named are clean-clone runs of those commits.

- **The rail was too low for the varactor taps.** The first reference, a replica of one core half at
  about 2 uA/um, held the rail at 0.86 to 0.88 V at slow. The tank's bias ladders run from the rail,
  so their taps fell with it and moved the varactors' C(V) steps, and the gain ratio of band 0 rose to
  1.78 to 1.87 at slow (osc bench, bands 0, 16 and 31, first regulator). Scratch decks of band 0 at
  slow on a fixed rail (6 ns runs, schematic with tank_tuning extracted) gave 1.45 at 0.94 V and 1.34
  at 1.00 V. The rail was raised to 0.93 V at slow, the highest that
  still leaves the pass device its saturation voltage plus 50 mV there, because the kit's PSP model
  puts that voltage at no less than about 0.15 V at 125 °C even in weak inversion. The osc bench at
  slow then gave a gain ratio of 1.573 (reworked regulator), and 1.571 in the CI run on c4b8ca5.
- **The first reference did not start the core at slow and -40 °C.** With the rail regulated to 1.066 V
  there and preset 20 mV lower, neither band started within 50 ns (start bench, first regulator). The rail now follows
  the replica 1.065 times higher, so that at slow and -40 °C it asks for more than the supply and runs
  in dropout at 1.12 V. Preset to 1.10 V, the slowest band then reaches 1.02 V of amplitude (start
  bench, CI run on 7c5e979) and 1.01 V (CI run on c4b8ca5).
- **The bootstrapped reference took half of the loop gain.** The replica is fed from the rail, so its
  voltage followed the rail by 0.45 against the divider's 0.857 below the filter's corner, and a plain
  five-transistor integrator had a DC gain of only about 20 at its small drain-source voltage. The
  first circuit rejected the supply by only 12 to 23 dB at DC (scratch decks), 97 mV/V at typ on the
  reg bench, which with the oscillator's -1222 MHz/V against its rail gave 123 MHz/V of pushing. The
  circuit was reworked twice. A constant-gm bias for the tails, a resistor-loaded preamp ahead of
  the gate driver and a two-stage integrator gave 4.9 mV/V at typ and 8.9 mV/V at slow, but only
  42.9° of loop margin at fast (clean-clone CI run on 7c5e979). The landed circuit integrates with
  a Miller stage into the pass gate and takes its crossing down to 10 to 25 MHz with a 2 nF MOS
  capacitor beside the 600 pF of cap_cmim: 4.9 mV/V at slow and 2.1 mV/V at fast, with 71° and 58°
  of margin (reg bench on c4b8ca5's circuit, and the same margins in its CI run).
- **The supply still pushes through the next stages.** With the rail held, vdd moves the tank by
  -39.5 MHz/V at slow, -8.7 at typ and -2.2 at fast through the divider's and buffer's input stages,
  which stay on vdd (reg bench on c4b8ca5's circuit). At slow that alone misses the 20 MHz/V of `supply_pushing`, whatever
  the regulator does: the three regulators gave 123 MHz/V at typ (first circuit), 46.5 MHz/V at slow
  (7c5e979, CI) and 46.6 MHz/V at slow (c4b8ca5, CI). The row stands in the pending list. The lever is
  the bias of those input stages, which comes from the supply ladder, not the regulator.
- **The buffer lost its duty cycle at slow.** On the regulated rail the tank at slow swings from 0.05
  to 0.81 V a side, and the buffer's CML pair of 10 um no longer pulled its outputs low enough: the
  buffer bench gave a duty cycle of 60.0 % and a swing of 91.2 %, and the transistor loop 45.2 % and
  90.5 % (CI run on 7c5e979). A pair of 16 um gives 50.4 % and 105.6 % at slow, 50.5 % and 111.8 %
  at typ and 50.6 % and 112.1 % at fast (buffer bench on c4b8ca5's circuits, the same in its CI
  run), with the largest buffer device voltage at
  1.589 V at fast against 1.6 V.
- **A resistive load found the regulator's dead state.** The bench's operating point into a plain
  resistor converged to vosc near 0 V at slow. The presets' load draws nothing below 0.55 V, as the
  core draws nothing below its threshold sum, and the operating points start from the state with the
  oscillator itself as the load.
- **The supply current under-read the oscillator.** Averaged over a 12 ns run that started from the
  oscillator's DC balance, the supply current read 1.17 mA at slow where the oscillator drew about 2.6
  mA, because the decoupling supplied the rest while the rail sagged. The current is now read through
  a 0 V meter in the oscillator's supply.
- **A held rail is not held.** The direct coupling from vdd through the divider and buffer read
  -102 MHz/V at typ, because the preset pass gate does not follow vdd and the rail moved by 80 mV/V in
  the short runs. That move is now taken out through the rail's own pushing, which leaves -4 to -9
  MHz/V at typ.
- **The loop's transistor runs drifted.** With the regulator preset for band 16's current, the rail
  of the N = 24 run (band 22) kept moving after the bias run, the run's frequency drifted by 644 ppm,
  and the model's agreement rose to 33.3 % (loop bench at typ). Each lock point now settles the
  regulator at its own band and control voltage.
- **A start with uic collapsed the rail.** The series node inside each cap_cmim and the devices' inner
  nodes start at 0 V with uic, so the preset rail fell to 0.23 V within a nanosecond. The start bench
  now starts from an operating point that holds the preset, with the oscillator at its balance and a
  2 fC kick.
- **The settling run repeated a time.** In the clean-clone run on c4b8ca5 the loop bench at slow
  stopped with "time does not increase": its settling run, on the new lock band 11, took steps
  shorter than the six digits that wrdata prints near 104 ns, so nine rows repeated their time.
  The bench now drops a row that repeats the time before it and still fails on a time that falls.
- **Changing the divider without its capacitors.** Raising the rail by changing the divider's upper
  resistor left the capacitive divider that carries it above 100 kHz at the old ratio, and the rail
  then crept by 20 mV over 20 us after power-on. Both capacitors were resized with the resistors.

## Oscillator start at the hot crossing

The figures in this section come from `signoff sim` of the named bench on the regulator named, with
`tank_tuning` extracted and every other block from its schematic, or from scratch decks of the
oscillator on a fixed rail where the text says so (net differential conductance of the tank at
resonance from an .ac at the operating point, band 31 at 0.35 V, the next stages as capacitors).

- **The high-capacitance bands did not start at fast with 125 °C.** The rail followed 1.24 times
  the replica's threshold sum, which falls to 0.52 V at fast process and 125 °C, so the rail fell to
  0.647 V. There the tail-free pair's conductance no longer covered the coil's loss, which grows as
  1/f² toward the low bands: band 31 read +0.42 mS at 0.35 V, bands 23 to 31 did not start from
  rest, the lowest frequency reached was 6.023 GHz and the overlap 0 % (osc_hot bench on the
  regulator of 85a0357). At typ with 125 °C the rail was 0.788 V and band 31 at 0.35 V read
  +0.03 mS. The osc bench had not seen it, because it starts each band from a kicked steady state
  and reads seven periods, and the start bench ran only at slow with -40 °C.
- **No law of the replica alone raises the hot rail and keeps the others.** The pass device's margin
  pins the rail at slow (0.931 V, 125 °C, 1.14 V), and the gain ratio pins it at typ and fast, since
  the ladders' taps follow the rail: a replica of 1 um devices with the divider at 1.095 (an
  uncommitted variant of the regulator) gave 0.702 V
  at fast with 125 °C, but 0.942 V at typ and 0.895 V at fast, where the tank bench's gain ratio
  rose to 1.602 and 1.759 (from 1.471 and 1.476). Over ten replica lengths, widths and currents
  (scratch decks of the replica alone), the ratios of the replica at fast with 125 °C and at typ to
  that at slow summed to 1.75 to 1.78, where 1.82 is needed. An offset of a constant-gm current
  through the divider's upper resistor had the same trade and, with the cell on vdd, moved 42 %/V
  with the supply.
- **A floor compared beside ref settled slowly.** The floor first entered the preamp and the
  integrator as a third input beside ref, which gave the right rails (0.744 V at fast with 125 °C),
  but the replica follows the rail by 0.45 through its feed, so ref stayed within 35 mV of the floor
  and kept half of the control. After hold, ref crept with its 68 us filter and the rail still moved
  by 2.3 mV over the last 4 us of the reg bench's 20 us settle run, so the bench stopped.
- **Landed: a clamp on the replica.** A comparator turns on a PMOS that feeds rep wherever rep falls
  below the floor, so the one reference follows the floor there and settles during hold. The floor is
  a second constant-gm cell, run from the rail, into an rppd. At typ, slow and fast the clamp is off
  and the rails are unchanged to 0.5 mV. At fast with 125 °C and 1.14 V the rail is 0.747 V, band 31
  reads -1.51 mS and every band settles within 12 ns, the lowest frequency reached is 5.625 GHz and
  the overlap 47.6 %; at typ with 125 °C the rail is 0.836 V and the overlap 45.8 % (osc_hot bench,
  clean-clone CI run on 08b36d5, and the same in `signoff sim` before it).
  The reg bench gives a pass margin of 52.1 mV at slow (52.3 mV before), 226 mV and 13.9 MHz/V of
  pushing at fast with 125 °C and 1.14 V, and 71.2°, 67.8° and 58.3° of loop margin at slow, typ and
  fast (the same CI run). The core was left as it is: 10 % more width in place of the fixed capacitors raised band 31
  at fast with 125 °C by 0.4 mS only, and longer channels lowered it (scratch decks).
- **The gain ratio at fast with 125 °C stays missed.** The ladders' taps follow the rail, and at
  0.747 V band 31's gain ratio is 2.71 (5.42 and 6.50 in bands 0 and 16 at 0.647 V). The floor
  cannot rise much further, because at slow it already lies only 0.11 V under rep, and the ladders
  are part of the drawn block. `gain_ratio_hot` stands in the pending list.
- **The gain ratio at typ with 125 °C is missed too.** The specification's gain row binds at every
  corner, but it ran only at typ, slow and fast, and `gain_ratio_hot` only at fast with 125 °C and
  1.14 V. At typ with 125 °C the floor holds the rail at 0.836 V against 0.993 V at 27 °C, the
  ladders' taps fall with it, the segments' steps crowd below the top of the window, and bands 0,
  16 and 31 give 1.919, 1.851 and 1.863 (osc_hot bench in the clean-clone CI run on e810d21; the
  same figures from the bench's tuning deck run alone on cecc7ab). Row `gain_ratio_typ_hot` now
  runs there and stands in the pending list. The runs below are scratch runs on copies of the
  circuits, none of which landed, schematic with tank_tuning extracted: the osc_hot bench's tuning
  deck (bands 0, 16 and 31, segmented, on the settled regulator) for the ratios, the reg bench for
  the pushing, and decks of the regulator or the bandgap alone where the text says so.
  - *Diagnosis, the tank's supply pin on a fixed source:* with the core on its regulated rail and
    only `tank_tuning`'s vdd pin on an ideal 0.93 V (1.0 V) source, the worst ratio is 1.399
    (1.189) at typ with 125 °C and 1.239 (1.105) at fast with 125 °C and 1.14 V. So the taps'
    level alone sets the miss, and a tap supply of 0.93 to 1.0 V at every temperature mends both
    rows.
  - *Attempt: a tap supply in the regulator.* A current-mode bandgap (npn13G2, one against eight,
    rppd ratios) and a second low-dropout loop gave `vtap` for the ladders, the follower and the
    bank pull-ups, 0.97 to 1.05 V over six corners and crossings, the core staying on `vosc`.
    The worst ratios were 1.124 at typ with 125 °C, 1.102 at fast with 125 °C, 1.238 at slow,
    1.451 at typ and 1.461 at fast. But vtap followed vdd by 27 mV/V at typ, 79 mV/V at slow and
    57 mV/V at fast with 125 °C (a .dc of the regulator alone), at about 0.11 MHz/mV of vtap, and
    the reg bench gave a supply pushing of 19.6 MHz/V at typ, 52.6 at slow and 17.8 at fast with
    125 °C, against 16.2, 45.7 and 13.9. The miss at slow grew by 15 %, more than a tenth, so the
    change was left out. The cause: each one-stage amplifier of these devices gives a gain of only
    about 20 at slow, and the bandgap and the second loop pass on the mirrors' output conductance
    almost whole. With an ideal amplifier in the bandgap (a diagnostic only) its output followed
    vdd by -86 to -111 dB at 1 kHz. On the way, faults of the block itself were found and mended:
    the transistors' self-heating node stalled every operating point (set off, at 2 uA each); at
    fast with -40 °C the operating point found a state where neither transistor conducts, and a
    tail copied from the bandgap's own current then latched it at a high current, which an
    amplifier tail from the constant-gm cell and loads at half the mirror's density mended.
  - *Attempt: two-stage amplifiers for the tap supply.* A second, PMOS stage in the bandgap's
    amplifier, longer devices and matched loads in the second loop, and a longer pass device cut
    vtap's following of vdd to 9, 32 and 26 mV/V (typ, slow, fast with 125 °C), not enough at
    slow, where about 3.5 MHz/V would still be added. The bandgap's loop first oscillated from
    power-on (its mirror gate swung from 0.44 to 0.74 V at typ after 12 us) with 0.6 or 5 pF of
    Miller capacitance: the capacitor fed the first stage past the second. 83 kohm in series with
    5 pF set its crossing at 0.4 to 1.1 MHz with about 75 degrees (a broken-loop .ac of the
    bandgap alone) and the start settled at typ, slow, fast and fast with 125 °C, but at slow with
    -40 °C the start stopped with both transistors off (bg_a and bg_b at 0.466 V, the kick
    detector already on at that level), and the start runs at typ with 125 °C and with -40 °C
    stopped on a time step in Q1 at 125 ns. Not kept. On a scratch copy of that bandgap at slow
    with an ideal bias current, its output followed vdd by -35 dB at 1 kHz; with its mirrors alone
    on a quiet copy of vdd -38 dB, with its amplifier alone -31 dB, and with both -78 dB. So the
    mirrors and the amplifier must share one quiet supply, which vtap (0.92 to 0.95 V) cannot be
    while the amplifier's pair and loads need about 1.0 V of supply at slow with -40 °C.
  - *Attempt: a higher floor.* The floor's resistor 12 % longer raised the rail at typ with
    125 °C from 0.836 to 0.877 V and the worst ratio fell from 1.919 to 1.680 only; at fast with
    125 °C the rail rose to 0.754 V alone, since the floor cell's mirror runs out of headroom on
    that rail (ratio 2.497), and the rail at slow rose by 2 mV, where the pass device keeps only
    52.1 mV against 50. Not kept.
  - So both hot rows need a tap supply whose amplifiers reach a gain of several hundred at slow
    and start cleanly (for example folded-cascode or properly compensated two-stage amplifiers),
    or a core that runs on a rail with a set level at 125 °C, as the plan's section Level and
    temperature slope of the rail asks. Both rows stay in the pending list with their best
    figures.

## Sign-off run time

The oscillator figures in this section come from scratch runs of the osc bench's own decks at typ
(schematic core and coil, `tank_tuning` extracted), copied from `signoff sim signoff/pll.toml osc
--corner typ` with bands 0, 16 and 31 and changed only as named. The loop figures come from
`signoff sim signoff/pll.toml loop --corner typ` on the code of 7c8a900 (schematic with
`tank_tuning` extracted, behavioural oscillator and divider in the settling run).

- **Oscillator decks at reltol 1e-3.** The eight tuning decks took 243 CPU-s against about 464, but
  the frequencies moved by 840 to 970 ppm and the slopes by up to 15 %, so the gain ratio of band 0
  read 1.238 against 1.155. The decks keep the sign-off's reltol of 1e-4.
- **Six oscillator periods a point instead of seven.** The frequencies moved by 16 to 36 ppm and the
  slopes by 0.2 to 1.5 % (gain ratio of band 0 1.158 against 1.155), for about 14 % less CPU. It was
  not kept, because KLU saves more and moves nothing: on the band 16 deck it took 44.7 against 67.3
  CPU-s with every frequency within 0.4 ppm and the gain ratio equal to six digits, and on the loop
  bench's held start 102 against 118 CPU-s with the same fb edges and frequency.
- **The settling run cannot be cut short.** Over the settling run at typ, the largest phase error of 50
  cycles falls from 36.8 ps (ending at cycle 150) to 29.2 ps (cycle 200) and 27.0 ps (cycle 250),
  because the settled phase still drifts by a few picoseconds after 0.6 µs, so the run keeps its 1 µs.
- **The loop bench started last.** signoff starts the runs of a specification in the order of its
  rows, and the locked rows put the oscillator, the 30 pump samples, the pump, cal and model benches
  ahead of the loop bench, whose chain of runs is the longest, so its transistor runs formed the
  tail of the stage with 3 of 8 cores busy. Every bench and corner now starts at once, and the
  benches' ngspice runs take the machine's cores through the benches' own slot lock, in which the
  loop bench's runs go first. In the CI run on 9545eeb the loop bench finished its three corners 27
  minutes into a 39-minute stage.

- **A run now and then found no resistor model.** Two of about 1700 pump decks of the allocation
  runs stopped with "Unable to find definition of model ...:res_rppd", and the same decks ran clean
  when repeated. Every bench rewrote ngspice's start-up file in its run folder before each run, so a
  run that started while a neighbour was writing it could read it half written and load no r3_cmc
  model. The file is now replaced in one step and left alone when unchanged. The two failed samples
  were run again by hand with the same seed, header and netlist.

- **Tank bench timed out beside the gated pump.** The clean-clone run on 1302eae stopped
  `tank_tuning` with "the command of bench tank had not finished after 30 minutes", though the bench
  takes 42 to 69 CPU-s. It waits in `benches/spice.py` for a core behind the PLL's benches, and with
  the gated pump those take about 110 CPU-minutes more (the run on b582564 finished its tank
  specification stage in 1366 s, close to the limit). The tank bench's time-out is now 90 minutes,
  as every PLL bench's is, for the same reason.

- **Mismatch samples in a shorter deck.** A sample runs the pump bench's static phase alone, each
  of the nine points as two eight-edge histories (fb 20 ps early and late on every edge, reltol
  1e-3) and two 4 ns windows from their states (reltol 1e-4, 20 ps step cap), 148 to 168 CPU-s in
  the CI run on 9ae4288. Scratch copies of that deck, with the schematic and corner files of that
  run, were cut in three ways and compared with the whole bench's nine zeros (which use the same
  eight-edge deck). The largest difference over the nine points, with the point where it falls:

  | Deck | typ | slow |
  |---|---|---|
  | 4 edges | 1.11 ps (code 31, 0.85 V) | not run |
  | 5 edges | 0.63 ps (code 31, 0.85 V) | 3.26 ps (code 31, 0.85 V) |
  | 6 edges | 0.30 ps (code 31, 0.85 V) | 1.89 ps (code 31, 0.85 V) |
  | 7 edges | 0.11 ps (code 31, 0.85 V) | 0.82 ps (code 31, 0.85 V) |
  | 6 edges, windows at reltol 1e-3 | 1.40 ps (code 16, 0.35 V) | not run |
  | 8 edges, histories at reltol 2e-3 | 0.48 ps (code 31, 0.85 V) | 0.73 ps (code 31, 0.60 V) |

  Loading the kit and finding the operating point take about 0.9 s of a 2.8 s window deck, and a
  history costs about 0.8 s an edge for each offset, so six edges would have saved about a fifth of
  a sample. None
  keeps every zero within 0.5 ps at both corners, so the samples keep the whole bench's deck. The
  zero at slow converges slowly with the number of edges: at code 31 and 0.85 V it reads -12.5,
  -13.8, -14.9 and -15.7 ps after 5 to 8 edges and -16.8, -17.3 and -17.6 ps after 10, 12 and 16, so
  the eight-edge figure there lies about 2 ps short of its settled value. The points that set the
  rows (code 31 at 0.35 V, -22.4 ps at slow) move by less than 0.1 ps from six edges on.
  `make pump-slow-samples` was run once more on 7d4889f with that deck (30 seeds, schematic, 149 to
  181 CPU-s a sample). It repeats the figures of 10acdec to the printed digit, since neither the
  pump's circuits nor its deck changed: the row's statistic gives -59.1 to +14.6 ps at slow and
  -48.7 to +28.4 ps at slow with -40 °C, with sigma by point 8.2 to 11.7 and 8.8 to 10.9 ps.

- **Benches starved of cores behind the mismatch samples.** The clean-clone CI run on 0307df8
  (94 min 21 s) gave no figure from the reg bench at typ, slow and fast or from the osc_hot bench
  at both hot crossings: each was still running when its 90 minute time-out ran out. The reg bench
  at typ needs about 200 CPU-s, in short sequential ngspice runs, and each run took the core
  slots' lock anew among about a hundred waiting bench processes, most of them the 90 pump
  samples; in the run on 08b36d5 the same benches had finished just inside the time-out. The
  recorded CPU of the specification stage was 38,224 s without those benches, about 41,700 s with
  them, so the stage is CPU-bound at about 87 minutes of eight cores. Fix: a sample's runs now
  start only while no other bench's run waits (benches/spice.py), and the benches' time-outs are
  110 minutes. The stage's CPU is still over the budget. The
  reg bench at typ, slow and fast and the osc_hot bench at both hot crossings, run alone with
  `signoff sim` on e82a611 (schematic with tank_tuning extracted), give the figures of the run on 08b36d5 to the printed digit
  (for example the rail 0.993, 0.931, 0.974 and 0.747 V, settle 3.46, 3.07 and 1.76 µs, overlap
  47.6 % at fast with 125 °C and 1.14 V), in 150 to 222 CPU-s a reg corner and 1288 and 1412 CPU-s
  for osc_hot. With the fix, the reg bench at typ started 30 s after 16 mismatch samples of the static deck
  at typ, which filled the eight cores, and finished in 208 s of wall time (`signoff sim` of both
  on e82a611, the samples stopped afterwards). The clean-clone CI run on e810d21, whose benches
  and circuits are those of the fix, took 74 min 33 s, and every bench gave its figures: the reg
  bench 111 to 193 CPU-s a corner and osc_hot 1066 and 1179, with the same figures as on 08b36d5.

## Rows still missed

The rows of the specification that stayed missed over several attempts, with their attempts.
`supply_pushing`, `static_phase` (missed at slow since its samples run at every corner),
`gain_ratio_hot` and `gain_ratio_typ_hot` stand in the pending list. The attempts are schematic
runs of the block's own bench at the corner named.

| Row | Best figure | Attempts |
|---|---|---|
| `static_phase` (met at typ on 10acdec, missed at slow) | -47.1 to +51.9 ps at slow with the up pulse balanced (clean-clone CI run on 0307df8 and `signoff sim` of the pump bench, schematic; -23.0 to +35.7 ps at typ and -16.0 to +26.9 ps at fast, met); -59.1 to +14.6 ps at slow in the clean-clone CI run on 08b36d5, where the row first ran its samples at every corner; 3 sigma band -37.3 to +18.0 ps from 30 samples at typ, figure sigma 9.2 ps (signoff sim on 10acdec); -42.8 to +22.8 ps in the clean-clone CI run on 8caedb8 | Cascode switches split by code group (-83.1 to +59.9 ps at typ, CI run on ca582cf). Stiffer rails and a wider dump amplifier with the offset held on every edge (the landed pump: per-point sigma 7.3 to 9.1 ps at typ and 10.2 to 15.4 ps at slow). The detector and the drivers drawn four times (07404f4: per-point sigma 5.1 to 8.3 ps at typ, not kept because the transistor loop failed at slow). The allocation by device group is under Pump and PFD. Gated drivers for each code group (15e695c): the nine nominal zeros keep one sign at every corner, -3.1 to -8.2 ps at typ, and the band narrowed from -84.8 to +63.9 ps to -54.3 to +38.5 ps, while the drivers' small slices raised each point's sigma to 9.4 to 12.6 ps. The figure picks each sample's point farthest from zero, which still changes sign between seeds because the zeros at typ lie only 3 to 8 ps below zero. The matched detector (input stages, four-fold flip-flops, reset path and first output inverters, single multi-finger pump drivers; 2eb6d48): -39.6 to +28.6 ps at typ, met there, but the model bench stopped at typ and fast on the first output inverters' fast node, and its slow band was not run. The first output inverters at twice (8caedb8): -42.8 to +22.8 ps at typ in its clean-clone CI run, figure sigma 10.9 ps, zeros -7.0 to -11.0 ps; at slow the same seeds give -64.8 to +27.2 ps (signoff sim of the pump bench).. The pump's first stages at four times and the detector's last stages at twice (10acdec): -37.3 to +18.0 ps at typ, met. The up pulse balanced against the dn pulse by the upb first inverter's pull-down, and five variants that cut the spread at code 0, the drivers' overlap or the switches' length spread, not kept; the spread left comes largely from the kit's gate-length spread at minimum length, which alone gives 6.4 ps of sigma at code 0 and slow, where the sigma falls from 11.8 to 9.1 ps without it (section Pump and PFD, entry Static phase under mismatch missed at slow). |
| `supply_pushing` | 45.7 MHz/V at slow against 20 (reg bench in the clean-clone CI run on 08b36d5, schematic with tank_tuning extracted); 16.2 at typ and 5.4 at fast; 46.6 MHz/V at slow on c4b8ca5 | First regulator, a five-transistor integrator and a bootstrapped replica: 97 mV/V of rail per volt, 123 MHz/V at typ. A constant-gm bias, a preamp and a two-stage integrator (7c5e979): 46.5 MHz/V at slow in its clean-clone CI run. A Miller integrator with a 2 nF MOS capacitor (landed): the rail moves 4.9 mV/V at slow, 5.3 MHz/V, and the divider's and buffer's inputs on vdd add -39.5 MHz/V. Section Oscillator regulator. |
| `gain_ratio_hot` | 2.705 at fast with 125 °C and 1.14 V against 1.6 (osc_hot bench in the clean-clone CI run on e810d21, schematic with tank_tuning extracted) | The floor clamp raised the rail there from 0.647 to 0.747 V, and the worst ratio went from 5.42 and 6.50 in bands 0 and 16 (band 31 did not start) to 2.71 in band 31. A tap supply in the regulator (1.102, but the supply pushing at slow rose from 45.7 to 52.6 MHz/V), the same with two-stage amplifiers (vtap still followed vdd by 32 mV/V at slow, and the start stopped at slow with -40 °C), and a 12 % higher floor (2.497). Section Oscillator start at the hot crossing. |
| `gain_ratio_typ_hot` | 1.919 at typ with 125 °C against 1.6 (osc_hot bench in the clean-clone CI run on e810d21, schematic with tank_tuning extracted) | A tap supply in the regulator (1.124, but the supply pushing at slow rose from 45.7 to 52.6 MHz/V), the same with two-stage amplifiers (vtap still followed vdd by 32 mV/V at slow, and the start stopped at slow with -40 °C), and a 12 % higher floor (1.680). Section Oscillator start at the hot crossing. |
