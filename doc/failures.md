# Design failures

Each note gives what failed, its cause and the fix. Figures are from schematic runs.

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
- **No operating point for the whole PLL at slow and fast.** The transistor run of the loop bench
  stopped before its first time step at slow and fast: gmin stepping and source stepping failed and
  the transient operating point ran into a time step too small on the control inputs. The divider's
  dynamic TSPC nodes have no DC path and its CML latches start balanced. A 10 GΩ shunt on every node
  alone did not help at slow. The divider bench solves its own operating point at ratio 16 with the
  latches preset by .nodeset and sets the programming bits afterwards. The same start, with the 10 GΩ
  shunt, gave the held loop deck at slow an operating point and a clean 2 ns transient (one scratch
  run of the bench's own slow deck). It is not in the loop bench yet, so lock_corners stays open and
  only typ locks on transistors.
