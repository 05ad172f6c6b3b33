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

Every figure below is from the schematic (no block is drawn yet) with the kit's corner models. The
run that made it is named beside it; the datasheet gives every row with its corner.

RESULTS_TABLE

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
