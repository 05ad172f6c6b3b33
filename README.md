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
 ref 250 MHz ──┬──► pfd ──up/dn──► charge_pump ──► loop_filter ──vctrl──► vco ──► buffer ──► clk_out (150 fF)
               │     ▲  hold          ▲ code, force                  │     ▲ band, single_bias
               │     └──── fb ◄──── divider 16..31 ◄────────────────┼─────┘
               │                        │ tap (fvco/4)               │
               └──► counter (ref ÷2 = clk125, 13-bit gated count) ◄──┘ vctrl_monitor (high, low)
                        │ count, clk125                                   │
                        └──────────────► pll_controller (RTL) ◄──────────┘
                 bias: iref, ibias_div, ibias_buf, v035, v060, v085
```

| Cell | Contents |
|---|---|
| `pfd` | Tristate PFD of dynamic flip-flops, reset AND with a 150 to 250 ps delay, hold input |
| `charge_pump` | Current-steering pump, (8 + code) pump units of iref/2, cascode steering switches on gate rails, dump node held at vctrl, force gates to v035, v060, v085 |
| `loop_filter` | 11 kΩ rppd, 20 pF and 0.9 pF cap_cmim |
| `vco_core` | Tail-free complementary cross-coupled pair |
| `tank_tuning` | 5-bit cap_cmim bank with NMOS switches and off plates at 0.63 vdd, six segmented sg13_lv_nmos varactor pairs (three on vctrl, three on a follower one Vgs below it) on their own rppd ladders, single_bias switches |
| `coil` | Pi model of the 0.8 nH differential coil, Q = 10 at 6.1 GHz |
| `divider_cml23`, `cml_to_cmos`, `divider_tspc23` | CML 2/3 cell, converter, three TSPC 2/3 cells: 16 to 31 |
| `counter` | Reference divider by two (clk125), clock select, gate retimed to the counted clock, 13-bit ripple counter (three TSPC toggles, ten static) |
| `vctrl_monitor` | Two clocked comparators of vctrl against v035 and v085 |
| `bias` | V/R reference current in rppd, VDD ladder taps, start-up circuit |
| `buffer` | Tank-driven inverter chain with self-biased AC-coupled stages into 150 fF |

`vco`, `divider` and `pll` hold only their own instances. The controller `pll_controller` (SystemVerilog in
`rtl/`) starts the loop, searches the band, trims the pump to the measured oscillator gain and watches
lock; its registers and sequence are in [the controller guide](doc/registers.md). Ports are listed in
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

You need the sign-off tool `signoff`, ngspice with the kit's OSDI models, Icarus Verilog, and the IHP
SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`). `signoff` is the project's sign-off: only a run
whose last line is SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has failed nothing
but what stands in `signoff/pending`.

On a fresh machine, this runs the main job, the loop bench at typ (model block runs, both whole
transistor runs and the settling run), and draws its plot into `doc/lock_transient.png`:

```
make lock
```

This passes the tests: the measurement tests, then `signoff run` on every configuration in
`signoff/` (the PLL and the drawn block `tank_tuning`):

```
make test
```

Both install the Python packages they need (NumPy, SciPy, Matplotlib, pytest and cocotb) into
`build/venv` first. CI runs `.ci/run`, which also installs missing system packages and prints the CPU
of each bench and corner, `signoff/pending` and its duration.

## Repository

| Folder | Contents |
|---|---|
| `circuits/` | One subcircuit a file |
| `benches/` | Command benches (`loop`, `osc`, `model`, `pump`, `divider`, `cal`, `start`, `buffer`, `logic`, `tank`) and the ngspice runner |
| `model/` | Phase-domain model, noise and plant functions, and the measurements |
| `rtl/`, `tb/` | Controller SystemVerilog, its cocotb testbench and plant |
| `tests/` | pytest tests of the measurements and the model, test cases and the planted faults |
| `signoff/` | Configurations, the copies of the specification's limits, and the pending list |
| `doc/` | Datasheet, controller guide, design review, failure notes, varactor table, timing, plots and the scripts that draw them |
