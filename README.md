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
                                                            vdd ──► regulator ──vosc──┐ reg_en, reg_bypass
                                                                                      ▼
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
| `charge_pump` | Current-steering pump, (8 + code) pump units of iref/2, cascode steering switches on gate rails, a gated driver stage for each code group that holds an idle group's switches off, dump node held at vctrl, force gates to v035, v060, v085 |
| `loop_filter` | 11 kΩ rppd, 20 pF and 0.9 pF cap_cmim |
| `vco_core` | Tail-free complementary cross-coupled pair |
| `tank_tuning` | 5-bit cap_cmim bank with NMOS switches and off plates at 0.63 vdd, six segmented sg13_lv_nmos varactor pairs (three on vctrl, three on a follower one Vgs below it) on their own rppd ladders, single_bias switches |
| `coil` | Pi model of the 0.8 nH differential coil, Q = 10 at 6.1 GHz |
| `divider_cml23`, `cml_to_cmos`, `divider_tspc23_first`, `divider_tspc23` | CML 2/3 cell, converter, the first TSPC 2/3 cell with its own sizing and two more: 16 to 31 |
| `counter` | Reference divider by two (clk125), clock select, gate retimed to the counted clock, 13-bit ripple counter (three TSPC toggles, ten static) |
| `vctrl_monitor` | Two clocked comparators of vctrl against v035 and v085 |
| `bias` | V/R reference current in rppd, VDD ladder taps, start-up circuit |
| `buffer` | CML pair without a tail on both tank outputs, rppd loads, then eleven inverters at fan-out 1.2 with every second one AC-coupled and self-biased, into 150 fF |
| `regulator` | PMOS-pass low-dropout regulator from vdd to the rail vosc of the whole `vco` cell. Its reference is a replica of one core half fed from the rail, so the rail follows the core's threshold sum rather than vdd. Where that sum is low (fast process at 125 °C), a clamp holds the replica at a floor from a second constant-gm cell. The pass device mirrors the load of a fast pair, an integrator trims that pair for the rail's DC value, 600 pF of cap_cmim decouple the core. reg_bypass turns the pass device fully on and the amplifier off |

`divider` and `pll` hold only their own instances, and `vco` its instances and 87 fF of fixed tank
capacitance a side, which takes back the rise in frequency that the lower rail brings. The controller `pll_controller` (SystemVerilog in
`rtl/`) starts the loop, searches the band, trims the pump to the measured oscillator gain and watches
lock; its registers and sequence are in [the controller guide](doc/registers.md). Ports are listed in
[the datasheet](doc/datasheet.md).

## Results

The figures below are from the CI run (`signoff run` in a clean clone) of 2026-12-25 on commit
e810d21 with the kit's corner models. It took 74 min 33 s and ended SIGNOFF OPEN for `pll`, every
failure standing in the pending list, and SIGNOFF PASS for `tank_tuning`. The drawn block `tank_tuning` is simulated from
its extracted layout in every bench that holds it, and the other blocks from their schematics; the
table says model where a figure comes from the phase-domain model fed by block simulations of the
same corner. The datasheet gives every row with its corner.

| Row (specification limit) | typ | slow | fast | Run |
|---|---|---|---|---|
| Lowest frequency (≤ 6.00 GHz) | 5.47 GHz | 5.49 GHz | 5.48 GHz | osc bench, tank extracted |
| Highest frequency (≥ 6.25 GHz) | 6.67 GHz | 6.83 GHz | 6.54 GHz | osc bench, tank extracted |
| Band overlap (≥ 30 %) | 47.7 % | 43.0 % | 51.9 % | osc bench, tank extracted |
| Gain ratio, segmented (≤ 1.6) | 1.47 | 1.57 | 1.48 | osc bench, tank extracted |
| Gain ratio, single bias (printed) | 3.59 | 6.35 | 3.59 | osc bench, tank extracted |
| Largest device voltage (≤ 1.6 V) | 1.24 V | 1.19 V | 1.30 V | osc bench, tank extracted |
| Start at slow, -40 °C (≥ 0.4 V) | | 1.01 V | | start bench, tank extracted |
| Bandwidth N = 24, 25 (1.95 to 4.05 MHz) | 3.17, 2.82 MHz | 2.76, 2.73 MHz | 3.27, 3.43 MHz | model bench, model |
| Phase margin N = 24, 25 (≥ 55°) | 58.3°, 58.8° | 59.2°, 59.2° | 57.4°, 57.3° | model bench, model |
| Jitter, 10 kHz to 100 MHz (≤ 1.5 ps) | 0.65 ps | 0.94 ps | 0.43 ps | model bench, estimate from device noise |
| Reference spur (≤ -45 dBc) | -94.6 dBc | -86.1 dBc | -93.4 dBc | model bench, model |
| Cold start to 100 ppm (≤ 50 µs) | 34.1 µs | 34.2 µs | 34.1 µs | model bench, RTL on Icarus with the model as plant |
| Static phase, no mismatch, offset held on every edge (±40 ps) | +5.6 ps | -5.6 ps | +5.0 ps | pump bench |
| Static phase, 30 mismatch samples, 3 sigma (±40 ps) | -23.0 to +35.7 ps | -47.1 to +51.9 ps (missed) | -16.0 to +26.9 ps | pump bench |
| Counter and forced vctrl (0 counts, ≤ 10 mV) | 0, 1.01 mV | 0, 2.04 mV | 0, 0.42 mV | cal bench |
| Divider, ratios 16 to 31 at the top frequency (0) | 0 | 0 | 0 | divider bench |
| Logic bench failures, reset unknowns (0) | 0, 0 | | | logic bench, RTL |
| Controller on the stock flow: violations, worst slack at the slow and fast library (0, ≥ 0 ns) | 0, 0.161 ns, 0.122 ns | | | flow bench, routed netlist with a 5 % derate |
| Lock, phase error over the last 50 cycles (≤ 40 ps) | 4.5 ps | 0.8 ps | 3.3 ps | loop bench, settling run (oscillator and divider behavioural) |
| Divide count, whole transistor PLL at N = 25 and 24 (0 errors) | 0 | 0 | 0 | loop bench, transistor runs |
| First correction against the start error (right) | right | right | right | loop bench, transistor runs |
| Power at 6.25 GHz, buffer and regulator included (≤ 36 mW) | 22.6 mW | | | loop bench, transistor run |
| Clock swing, duty into 150 fF (≥ 90 %, 45 to 55 %) | 111.6 %, 50.5 % | 105.1 %, 49.7 % | 111.7 %, 50.6 % | loop bench, transistor run |
| Buffer alone on the tank's waveform, swing and duty (≥ 90 %, 45 to 55 %) | 111.8 %, 50.5 % | 105.6 %, 50.4 % | 112.1 %, 50.6 % | buffer bench, tank extracted |
| Model against transistors (≤ 20 %) | 5.9 % | 6.4 % | 11.7 % | loop bench |
| Settled phase against the pump bench (±5 ps) | -0.86 ps | -1.20 ps | +0.04 ps | loop bench |
| Supply pushing, regulated (≤ 20 MHz/V) | 16.2 MHz/V | 45.7 MHz/V (missed) | 5.4 MHz/V | reg bench, tank extracted |
| Supply pushing, bypassed (printed) | 997 MHz/V | 1124 MHz/V | 1085 MHz/V | reg bench, tank extracted |
| Regulator's phase margin (≥ 45°), settle (≤ 10 µs) | 67.8°, 3.46 µs | 71.2°, 3.07 µs | 58.3°, 1.76 µs | reg bench, tank extracted |
| Pass device above saturation (≥ 50 mV) | 73.8 mV | 52.1 mV | 170 mV | reg bench, tank extracted |
| Regulator jitter (≤ 0.2 ps), supply jitter (≤ 0.3 ps), bypassed (printed) | 0.11, 0.17, 2.21 ps | 0.17, 0.27, 2.63 ps | 0.10, 0.13, 2.35 ps | model bench, estimate from device noise |

At the hot crossings every band is started from rest on its regulator (osc_hot, start and reg
benches in the same run, schematic with tank_tuning extracted):

| Row (specification limit) | fast, 125 °C, 1.14 V | typ, 125 °C |
|---|---|---|
| Lowest and highest frequency reached (≤ 6.00 GHz, ≥ 6.25 GHz) | 5.62, 6.73 GHz | 5.56, 6.79 GHz |
| Band overlap, a band that does not start counting as none (≥ 30 %) | 47.6 % | 45.8 % |
| Gain ratio, bands 0, 16 and 31 (≤ 1.6) | 2.71 (missed) | 1.92 (missed) |
| Start amplitude after 50 ns (≥ 0.4 V) | 0.48 V | |
| Pass device above saturation (≥ 50 mV), supply pushing (≤ 20 MHz/V) | 226 mV, 13.9 MHz/V | |

The rail is 0.993 V at typ, 0.931 V at slow and 0.974 V at fast, where the replica sets it, and
0.747 V at fast with 125 °C and 0.836 V at typ with 125 °C, where the floor does (reg bench). Every
row built so far is met except `supply_pushing` at slow, where the divider's and buffer's inputs on
vdd push the tank by themselves, `static_phase` at slow, whose mismatch samples now run at every
corner, and `gain_ratio_hot` and `gain_ratio_typ_hot`, because the varactor ladders' taps follow
the low rail at 125 °C at fast and at typ. They stand in `signoff/pending` with the rows not built
yet (the quadrature output, the drawn divider front, the temperature drift and ramp), and the
attempts of rows once missed are in [the failure notes](doc/failures.md).

## Getting started

You need the sign-off tool `signoff`, ngspice with the kit's OSDI models, Icarus Verilog, KLayout with
Python, the OpenROAD flow scripts under `$FLOW_HOME` (default `/opt/orfs/flow`) and the IHP SG13G2 kit
under `$PDK_ROOT` (default `/opt/pdk`). `signoff` is the project's sign-off: only a run
whose last line is SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has failed nothing
but what stands in `signoff/pending`.

On a fresh machine, this runs the main job, the loop bench at typ (model block runs, both whole
transistor runs and the settling run), and draws its plot into `build/plots/lock_transient.png`:

```
make lock
```

It runs on every core (`CORES=4 make lock` takes fewer) and prints the bench's progress as it goes.
At the end it prints each of the bench's rows with the verdict of `signoff sim` and draws the plot.
A missed row is printed as missed and does not fail `make lock`,
because the bench still gave every figure. `make lock` fails, and draws no plot, when a row has no
value because the bench stopped or printed no figure, or when `signoff sim` itself stops. It also
fails when the plot can't be drawn. A row that `signoff/pending` gives as not built yet, such as
`power_quadrature`, has no bench to give its value, so it is printed with that mark and fails nothing.
From a fresh clone on 8 cores with nothing else running, it took 23 min 1 s on commit a726f60. It
ended with exit 0 and the plot drawn, printed `settled_vs_pump` as missed and `power_quadrature` as
not built. The gated pump drivers of that commit made the loop's transistor runs longer, and the
same target took 14 min 56 s with `CORES=3` on commit f3ad03e.
About 40 s of that went to installing the Python packages and to drawing and extracting
`tank_tuning`. Most of the rest is the settling run and then the two transistor runs, each one
ngspice run on one thread. Those figures predate the loop bench's current form, in which the
transistor runs go beside the settling run.

The plots in `doc/` come from the clean-clone CI run on e810d21, not from `make lock`: the lock
transient from the loop bench's settling run (oscillator and divider behavioural), the tuning
curves from the osc bench (schematic with tank_tuning extracted) and the phase noise by source from
the model bench (model fed by block simulations, estimate from device noise).
`make doc-plots RUN=build/signoff/pll` draws the lock transient, tuning and phase noise plots
from a whole sign-off run's folder.

This passes the tests: the measurement tests, then `signoff run` on every configuration in
`signoff/` (the PLL and the drawn block `tank_tuning`, side by side):

```
make test
```

Both install the Python packages they need (NumPy, SciPy, Matplotlib, pytest and cocotb) into
`build/venv` first, and draw and extract `tank_tuning` from its script, since every bench simulates
that block extracted. CI runs `.ci/run`, which also installs missing system packages and prints the
wall time of each stage, the CPU of each bench and corner, `signoff/pending` and its duration. The
timing of the sign-off run is described in [the timing notes](doc/timing.md).

These targets run outside CI, or repeat one of its benches alone, and their results are recorded in the documents:

| Target | Runs | Recorded in |
|---|---|---|
| `make crossings` | Each block's shortest bench at slow with -40 °C and at fast with 125 °C and 1.14 V | [the crossing runs](doc/crossings.md) |
| `make pump-groups` | 30 mismatch seeds of the pump bench at typ with mismatch on one device group at a time, and each group's spread by point | [the failure notes](doc/failures.md), section Pump and PFD |
| `make pump-slow-samples` | The same 30 seeds at slow and at slow with -40 °C | [the failure notes](doc/failures.md), sections Pump and PFD and Sign-off run time |
| `make doc-plots RUN=build/signoff/pll` | The lock transient, tuning and phase noise plots of `doc/` from a whole sign-off run's folder | [the datasheet](doc/datasheet.md) |
| `make buffer-study` | Buffer front ends and inverter chains driven by the tank's own waveform at slow, slow with -40 °C and typ | [the failure notes](doc/failures.md), section Buffer |
| `make flow` | The controller through the kit's stock OpenROAD flow alone. CI runs the same flow as the `flow` bench | [the controller layout](doc/flow.md) |
| `make flow-reset` | The logic bench's reset test on the flow's final netlist, gate level on Icarus | [the controller layout](doc/flow.md), section Gate-level reset |

## Repository

| Folder | Contents |
|---|---|
| `circuits/` | One subcircuit a file |
| `benches/` | Command benches (`loop`, `osc`, `osc_hot`, `model`, `pump`, `divider`, `cal`, `start`, `buffer`, `reg`, `logic`, `tank`; `pump_static` and `model_loop` run `pump` and `model` in part), the ngspice runner and the regulator's settled state for every bench that holds the oscillator |
| `model/` | Phase-domain model, noise and plant functions, and the measurements |
| `rtl/`, `tb/` | Controller SystemVerilog, its cocotb testbench and plant |
| `tests/` | pytest tests of the measurements and the model, test cases and the planted faults |
| `layout/` | The KLayout script that draws `tank_tuning`, and the finger merge of its extraction |
| `flow/` | The controller's design for the stock OpenROAD flow, and the script that runs it and reads its reports |
| `signoff/` | Configurations, the copies of the specification's limits, and the pending list |
| `doc/` | Datasheet, controller guide, controller layout, design review, failure notes, crossing runs, varactor table, timing, plots and the scripts that draw them |
