# duitune_lc_pll

duitune_lc_pll is the sampling-clock PLL of a 6 GS/s time-interleaved ADC on IHP SG13G2 with 1.2 V
sg13_lv devices. From a 250 MHz reference it synthesises 6.00 GHz (N = 24) or 6.25 GHz (N = 25) with
a 3 MHz loop. The oscillator is a tail-free complementary LC oscillator. A 5-bit cap_cmim bank tunes
it coarsely, and a segmented varactor array tunes it finely: six varactor pairs, each biased from its
own tap of an rppd ladder, spread their C(V) slopes over the 0.35 to 0.85 V control window so that
the oscillator gain stays flat. One control bit (single_bias) ties every segment to the middle tap.

The circuits are hand-written ngspice subcircuits on the kit's devices, rppd resistors and cap_cmim
capacitors. The coil is a pi model with a Q of 10.

## Block diagram

```
 ref 250 MHz ──► pfd ──up/dn──► charge_pump ──► loop_filter ──vctrl──► vco ──► buffer ──► clk_out (150 fF)
                  ▲  hold          ▲ code, force                        ▲ band, single_bias
                  └──── fb ◄──── divider 16..31 ◄───────────────────────┘
                 bias: iref, ibias_div, ibias_buf, v035, v060, v085
```

| Cell | Contents |
|---|---|
| `pfd` | Tristate PFD of dynamic flip-flops, reset AND with a 150 to 250 ps delay, hold input |
| `charge_pump` | Current-steering pump, (8 + code) × 12.5 µA, dump node held at vctrl, replica-matched up current, force gates to v035, v060, v085 |
| `loop_filter` | 11 kΩ rppd, 20 pF and 0.9 pF cap_cmim |
| `vco_core` | Tail-free complementary cross-coupled pair |
| `tank_tuning` | 5-bit cap_cmim bank with NMOS switches, six segmented sg13_lv_nmos varactor pairs on their own rppd ladder, single_bias switches |
| `coil` | Pi model of the 0.8 nH differential coil, Q = 10 at 6.1 GHz |
| `divider_cml23`, `cml_to_cmos`, `divider_tspc23` | CML 2/3 cell, converter, three TSPC 2/3 cells: 16 to 31 |
| `bias` | V/R reference current in rppd, VDD ladder taps, start-up circuit |
| `buffer` | Tank-driven inverter chain with self-biased AC-coupled stages into 150 fF |

`vco`, `divider` and `pll` hold only their own instances. Ports are listed in
[the datasheet](doc/datasheet.md).

## Results

Every figure below is from the schematic (no block is drawn yet) with the kit's corner models, made by
`signoff sim signoff/pll.toml BENCH --corner CORNER` with the bench named beside it. The datasheet
gives every row with its corner.

| Row (specification limit) | Figure | Corner | Run |
|---|---|---|---|
| Lock, largest phase error over the last 50 cycles (≤ 40 ps) | 0.36 ps | typ | loop bench, settling run, schematic |
| Lock at every corner (≤ 40 ps) | missed: no operating point at slow and fast | slow, fast | loop bench, settling run, schematic |
| Divide count and correction sign on transistors | 25 in every cycle, vctrl rises for a lagging divider | typ | loop bench, transistor run, schematic |
| Power at 6.25 GHz, buffer included (≤ 36 mW) | 13.8 mW | typ | loop bench, transistor run, schematic |
| Lowest frequency (≤ 6.00 GHz) | 5.54, 5.57, 5.45 GHz | typ, slow, fast | osc bench, schematic |
| Highest frequency (≥ 6.25 GHz) | 6.82, 7.06, 6.50 GHz | typ, slow, fast | osc bench, schematic |
| Band overlap (≥ 30 %) | 43.4 % (slow) | worst corner | osc bench, schematic |
| Gain ratio, segmented (≤ 1.6) | 1.13, 1.43, 1.26 (typ, slow, fast) | worst corner | osc bench, schematic |
| Start-up amplitude, slow and -40 °C (≥ 0.4 V) | 1.07 V | slow, -40 °C | start bench, schematic |
| Static phase error (±40 ps) | missed: mean -8.6 ps, sigma 20.5 ps; -24.1 ps worst corner without mismatch | typ, 30 samples, 3 sigma | pump bench, schematic |
| Bandwidth, phase margin, jitter, spur, cold start | not built | | the phase-domain model is still to come |

The transistor loop takes about 12 s of CPU for each nanosecond at typ, so 1 µs would take more than
three hours a corner. The loop bench therefore uses the two-run form of the specification: a settling
run from a 200 ps phase step with the oscillator and divider behavioural, fitted to this corner's
oscillator points and .ac capacitance, and ten reference cycles of the whole transistor PLL started in
lock, which show the divide count and the sign of the correction. The timing is in
[the bench timing note](doc/timing.md).

## Getting started

You need the sign-off tool `signoff`, ngspice with the kit's OSDI models, and the IHP SG13G2 kit under
`$PDK_ROOT` (default `/opt/pdk`). `signoff` is the project's sign-off: only a run whose last line is
SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has failed nothing but what stands in
`signoff/pending`.

On a fresh machine, this runs the main job, the transistor loop at typ, and draws its plot into
`doc/lock_transient.png`:

```
make lock
```

This passes the tests: the measurement tests, then `signoff run signoff/pll.toml` whole.

```
make test
```

Both install the Python packages they need into `build/venv` first. CI runs `.ci/run`, which also
installs missing system packages and prints `signoff/pending` and its duration.

## Repository

| Folder | Contents |
|---|---|
| `circuits/` | One subcircuit a file |
| `benches/` | Command benches (`osc`, `start`, `loop`, `divider`, `pump`) and the ngspice runner |
| `model/` | Measurements (edges, frequency, phase error, gain ratio, band overlap) |
| `tests/` | pytest tests of the measurements and of the loop bench's transistor check |
| `signoff/` | Configuration, the copy of the specification's limits, and the pending list |
| `doc/` | Datasheet, design review, failure notes, timing, plots and the script that draws them |
