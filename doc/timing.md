# Bench timing

The CPU cost of the oscillator and of the whole transistor loop was measured before the loop bench
was written, because it decides the form of the lock run. Every run uses one ngspice thread
(`set num_threads=1`) on the schematic with the kit's typical models.

## Measured cost

| Run | Command | CPU |
|---|---|---|
| One oscillator point, steady-state start, enough periods for 20 ppm | a cut-down copy of the osc bench deck (band 16, 0.60 V, 7 periods, reltol 1e-4), `ngspice -b` | 2.9 s |
| Whole transistor PLL, 5 ns from the operating point (reltol 1e-4) | scratch deck of `benches/loop.py`'s transistor deck, typ | 89 s |
| Whole transistor PLL, 25 ns from the operating point (reltol 1e-4) | the same deck, 25 ns | 323 s |
| Transistor run of the loop bench, 6 ns held plus 10 reference cycles (reltol 1e-3) | `signoff sim signoff/pll.toml loop --corner typ` | 104 s held, 320 s in lock |
| Settling run of the loop bench, 1 µs | the same | 378 s |
| Whole loop bench at typ (lock point, both transistor runs, settling run) | the same | 872 s |
| Oscillator bench at typ, 32 bands by 7 voltages, two modes, 2 workers | `signoff sim signoff/pll.toml osc --corner typ` | 1848 s (slow 1690 s, fast 2192 s) |

From the two slices, the transistor loop costs about 11.7 s of CPU a nanosecond once running, and a
50 ns slice about 10 minutes. A 1 µs lock run would take more than three hours a corner, far over the
30 minutes that the specification allows for a single run.

## Form of the lock run

The loop bench therefore uses the two-run form of the specification:

1. The settling run starts from a 200 ps phase step and runs 1 µs. The PFD, charge pump, loop filter
   and bias are transistors. The oscillator is a phase integrator that follows a cubic fitted to the
   locked band's tuning points at the same corner, with its .ac control-line capacitance, and the
   divider is an edge generator at the oscillator's phase over N. `lock_error_ps` comes from this run.
2. The transistor run is the whole PLL on transistors, buffer included. A held start of 6 ns finds
   the divider's phase, and the run is then released with the reference 50 ps ahead of the divider
   output, at the lock band, vctrl and pump code. Over ten reference cycles it counts the oscillator
   cycles in every divider period (`count_errors`, 0 when each is 25), checks that the first pump
   pulse moves vctrl the way that the phase error asks (`correction_sign`, 1 when right), and gives
   `power_mw` over the last five cycles.

## CPU of the sign-off run

The CI run of 2026-12-20 on commit 5cfadd2 printed the CPU of each bench and corner (the bench's own
CPU and its ngspice runs, one thread each). The specification stage of `signoff run
signoff/pll.toml` took 69 minutes on 8 cores, longer than the 30 minutes aimed at, because the 30
pump samples (131 CPU-minutes) and the oscillator bench started before the loop bench, which then
ran last for about 40 minutes.

| Bench | typ | slow | fast | Other |
|---|---|---|---|---|
| loop | 2221 s | 2028 s | 2340 s | |
| osc | 1228 s | 940 s | 1461 s | |
| model | 559 s | 503 s | 664 s | |
| divider | 530 s | 500 s | 457 s | |
| pump | 438 s | 450 s | 412 s | 30 mismatch samples at typ, 7861 s in all (262 s each) |
| cal | 249 s | 265 s | 389 s | |
| start | | 242 s (at -40 °C) | | |
| logic | 125 s | | | no corner |

The loop bench's time now goes to the model's block runs (about 5 minutes), two held starts of
about 100 s, two ten-cycle transistor runs of about 10 minutes each, with the counter and monitor in
the PLL, and the settling run.
