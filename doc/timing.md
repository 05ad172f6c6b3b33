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
2. The transistor runs are the whole PLL on transistors, buffer included, at N = 25 and N = 24. A
   held start of 6 ns finds the divider's phase and the oscillator's frequency in the whole PLL, and
   a 30 ns run of the oscillator alone settles the varactor bias, which drifts for about 20 ns after
   a start from the operating point. Each run is then released with its bias set by .ic, at the vctrl
   that puts it on frequency, with the divider 50 ps late (N = 25) or early (N = 24) against the
   pump bench's held zero at its own lock point. Over ten reference cycles it counts the oscillator
   cycles in every divider period (`count_errors`), checks that the pump's charge over the first
   cycle moves the oscillator against the start error from the settling run's settled phase
   (`correction_sign`, 1 when right), and gives `power_mw` and the clock's swing and duty over the
   last five cycles.

The settling run and both transistor chains (held start, bias run and transistor run) run side by
side. The row `settled_vs_pump` holds the settled phase within 5 ps of the pump's zero at N = 25,
so the transistor runs need not wait for the settling run to start near lock.

## CPU of the sign-off run

The CI run of 2026-12-20 on commit ca582cf printed the CPU of each bench and corner (the bench's own
CPU and its ngspice runs, one thread each). `.ci/run` took 82 minutes on 8 cores: 63 for the
specification stage of `signoff run signoff/pll.toml`, 17 for its faults and 2 for `tank_tuning`.
That is over the 60 minutes allowed and the 30 aimed at. Scratch runs of the model and loop benches
at the cold crossing shared the machine during its first 20 minutes. The loop bench comes last in
the specification's row order, so its three corners start after the 30 pump samples (112
CPU-minutes) and run for about 30 minutes at the end, and the faults stage runs the model bench
again at three corners.

| Bench | typ | slow | fast | Other |
|---|---|---|---|---|
| loop | 2921 s | 2688 s | 3133 s | |
| osc | 1290 s | 1008 s | 1527 s | |
| model | 588 s | 534 s | 694 s | |
| divider | 455 s | 491 s | 649 s | |
| pump | 341 s | 361 s | 340 s | 30 mismatch samples at typ, 6730 s in all (195 to 239 s each) |
| cal | 258 s | 246 s | 367 s | |
| start | | 260 s (at -40 °C) | | |
| logic | 97 s | | | no corner |
| fault_filter (model bench) | 686 s | 592 s | 816 s | |
| fault_pump (pump bench) | 450 s | | | |
| fault_search (logic bench) | 73 s | | | |
| tank (tank_tuning) | 135 s | 106 s | 167 s | |

In all the run used 28,003 CPU-seconds, 5.7 cores on average over its 82 minutes.

## Sign-off run within an hour

The clean-clone run of `.ci/run` on commit 7c8a900 took 92 minutes on 8 cores, 554 CPU-minutes. The
specification stage of `signoff run signoff/pll.toml` took 69 minutes of it with 7.2 cores busy on
average, and the faults stage reran the whole model bench at three corners on two or three cores.
These changes bring the run under an hour without dropping a row.

- Every bench and corner starts at once. signoff starts a specification's runs in the order of its
  rows, and the specification's rows put the loop bench, whose chain of runs is the longest, behind
  the oscillator, the 30 pump samples and the pump, cal and model benches. `make test` now gives
  signoff a core for every bench and corner (`-j 64`), and the benches' ngspice runs take the
  machine's 8 cores through the slot lock in `benches/spice.py`. The loop bench marks its runs
  urgent, so they start ahead of every other bench's waiting runs. The time-out of every bench is 90
  minutes, because it counts the wait for a core as well. `tank_tuning` runs beside the PLL.
- The oscillator's transients (the osc bench, the model's band curves and its impulse-sensitivity
  run, the loop bench's oscillator bias runs) and the loop bench's whole-PLL runs use the KLU
  solver. On the osc bench's band 16 deck at typ (`tank_tuning` extracted, scratch copy of the
  deck) it took 44.7 against 67.3 CPU-s with Sparse 1.3, with every frequency within 0.4 ppm, and on
  the loop bench's held start at N = 25 (whole transistor PLL, `tank_tuning` extracted) 102 against
  118 CPU-s with the same fb edges. The divider bench gained nothing from it (549
  against 537 CPU-s at typ, the same figures), and the loop's settling run little (514 against 528
  CPU-s) with a singular-matrix warning at its start, so those and the other benches keep Sparse 1.3.
  The .noise decks keep it too, because KLU breaks .noise.
- Each bench runs as many ngspice processes at once as cores are free (`PLL_WORKERS` caps them).
  The loop bench runs its held starts and the oscillator bias runs beside the settling run, and the
  divider bench splits its 17 counting runs over four decks.
- The loop bench runs only the block simulations that its own figures need. The five plant bands are
  run at 0.60 V alone, which is all that the choice of the lock bands reads, the bands in use get
  whole curves, and the pump's lock-current run (for the spur and the noise) is left out. At typ its
  CPU fell from 2955 to 2673 s with every printed figure unchanged (`signoff sim signoff/pll.toml loop
  --corner typ` before and after, both before KLU).
- The model bench has a loop part, `benches/model.py --part loop` (bench `model_loop`: block gains,
  filter, bandwidth, phase margin, spur and cold start), with a row of its own at typ that the filter
  fault is aimed at, so that the faults stage reruns only that part at one corner. The whole model
  bench still prints every model figure, since the specification's rows name bench `model` for the
  loop figures and for the jitter alike. The loop part alone took 520 CPU-s at typ and printed the
  whole bench's loop figures to the last digit.
- The pump bench's mismatch samples measure only the static phase, in a short deck that shares one
  history run between both offsets of a point and starts them from its node voltages where the
  measured cycle's window opens. A sample took 73 to 81 CPU-s against about 245 in `signoff sim`
  runs, and 55 to 75 CPU-s in the CI run on 9545eeb. On the schematic without mismatch at typ the
  nine zeros of the short deck (`python3 benches/pump.py --static-only`) and of the full
  deck (`signoff sim signoff/pll.toml pump --corner typ --samples 0`) are:

  | Code | vctrl | Full deck | Short deck | Difference |
  |---|---|---|---|---|
  | 0 | 0.35 V | -19.615 ps | -19.686 ps | -0.071 ps |
  | 0 | 0.60 V | -8.123 ps | -8.000 ps | +0.122 ps |
  | 0 | 0.85 V | +16.328 ps | +16.335 ps | +0.007 ps |
  | 16 | 0.35 V | -13.799 ps | -13.915 ps | -0.117 ps |
  | 16 | 0.60 V | -8.213 ps | -8.018 ps | +0.195 ps |
  | 16 | 0.85 V | +1.187 ps | +1.013 ps | -0.174 ps |
  | 31 | 0.35 V | -13.137 ps | -13.217 ps | -0.080 ps |
  | 31 | 0.60 V | -8.472 ps | -8.346 ps | +0.127 ps |
  | 31 | 0.85 V | -2.847 ps | -3.014 ps | -0.168 ps |

  On the mismatch of sample 1 the full deck gives 21.813 ps and the short deck 21.598 ps.
- The single-bias mode runs on bands 0, 8, 16, 24 and 31 (it ran on 0, 16 and 31). Its gain ratio
  is printed and binds nothing.

The attempts that were not kept are in the failure notes, under Sign-off run time.

### Wall time and CPU

The clean-clone run of `.ci/run` on commit 9545eeb (empty HOME, 8 cores, nothing else running)
took 43 min 1 s against 92 minutes on 7c8a900. The stages, as `.ci/run` prints them:

| Stage | 7c8a900 | 9545eeb |
|---|---|---|
| Set-up, drawing and extraction of `tank_tuning` | not recorded here | 44 s |
| Measurement tests | not recorded here | 16 s |
| `pll`, specification stage | 69 min | 39 min 16 s |
| `pll`, faults stage | about 18 min | 2 min 44 s |
| `pll`, whole | not recorded here | 42 min 1 s |
| `tank_tuning`, whole | not recorded here, after `pll` | 21 min 14 s, beside `pll` |
| `.ci/run` | 92 min | 43 min 1 s |

The specification stage kept about 7.5 cores busy on average (17,630 CPU-s of its benches and 340
of the `tank_tuning` bench beside it, in 2356 s). The loop bench finished its three corners 27
minutes into the stage. The tail was the model bench's noise part at three corners, which runs its
.noise decks one after another and ended about 12 minutes later.

The CPU of each bench and corner, as `.ci/run` printed it (s, typ/slow/fast):

| Bench | 7c8a900 | 9545eeb |
|---|---|---|
| loop | 2860/2667/3169 | 2111/2041/2192 |
| osc | 2322/1766/2719 | 1277/1023/1514 |
| pump | 406/418/381 | 327/330/316 |
| pump, 30 mismatch samples at typ | 7473 in all | 1958 in all (55 to 75 each) |
| model | 824/815/895 | 525/530/622 |
| model_loop | not a bench | 324 at typ |
| divider | 528/539/532 | 375/496/426 |
| cal | 308/304/474 | 230/223/339 |
| start (slow, -40 °C) | not recorded here | 328 |
| logic | 115 | 119 |
| fault_filter | whole model bench at three corners | 299 (model_loop at typ) |
| fault_pump | not recorded here | 341 (pump at typ) |
| fault_search | not recorded here | 56 (logic) |
| tank (`tank_tuning`) | not recorded here | 117/80/141 |

A second clean-clone run, on commit ce08f48 (the same benches and circuits, with documents and one
renamed variable of the loop bench changed), took 49 min 38 s: 16 s of tests, a specification stage
of 2769 s, a faults stage of 145 s, and 1535 s for `tank_tuning` beside it. Its values.csv equals
the run on 9545eeb for both configurations, but every bench took more CPU (loop 2439/2329/2625,
osc 1306/1060/1541, model 572/575/635, cal 349/326/469 and 30 samples 2435 s in all). The cal
bench's decks were not changed at all and took 230/223/339 s on 9545eeb and 308/304/474 s on
7c8a900, so the same decks vary by 30 % or more between runs on this machine, and a gap between two
runs of that size says nothing of a bench. Why they vary was not measured.

### Run with the held static phase

The clean-clone run on fcf878e took 34 min 17 s, on another machine of the same kind with nothing
else running: tests 9 s, `pll` 2022 s (specification stage 1892 s, faults stage 130 s) and
`tank_tuning` 805 s beside it. By then the pump bench held the fb offset on every edge, so a mismatch
sample took 92 to 116 CPU-s against 73 to 81 in the short deck before, and the pump bench 316 to
349 CPU-s a corner. The loop bench took 1302 to 1457 CPU-s a corner against 2041 to 2192 on
9545eeb with the same decks except the pump's held zero at its two lock points, so this machine's
CPU per deck was lower than the earlier one's, and the two runs' wall times do not compare bench
by bench.

### Run with the CML-to-CMOS buffer

The clean-clone run on f95ee63 took 28 min 12 s with the controller's flow being tried on two cores
beside it: tests 6 s, `pll` 1667 s (specification stage 1569 s, faults stage 97 s) and `tank_tuning`
909 s beside it. The buffer bench now runs the oscillator for its tank waveform and the buffer for
30 ns, 17 to 18 CPU-s a corner. The loop bench took 925 to 1130 CPU-s a corner, the divider 231 to
262 and the model 266 to 341. The run before it, on 659cc94 with the machine to itself, took
23 min 9 s and stopped at the model bench at fast, which the next commit mended.

### Run with the controller's flow

The clean-clone run on 20cdff3 took 24 min 38 s: tests 7 s, `pll` 1451 s (specification stage
1370 s, faults stage 80 s) and `tank_tuning` 770 s beside it. It is the first run with the `flow`
bench, which takes the controller through the stock OpenROAD flow on two cores in about 4 minutes
beside the analog benches, so it does not lengthen the run. The flow bench printed no CPU figure in
that run; it prints one from the next commit on.

### Run with the gated pump drivers

The clean-clone run on b582564 took 45 min 14 s with the machine to itself: tests 19 s, `pll`
2676 s (specification stage 2495 s, faults stage 180 s) and `tank_tuning` 1373 s beside it, for
19,991 CPU-s of benches in all. The pump's gated driver stages and their dummies raised its
transistor count from 133 to 321, so every deck that holds the pump costs more. The pump bench
took 592 to 638 CPU-s a corner (240 before) and 174 to 215 CPU-s a mismatch sample (74 to 81),
the loop bench 1612 to 1898 CPU-s a corner (925 to 1130), and the pump fault's rerun 601 CPU-s
(240). The 30 samples now take about 95 CPU-minutes of the run's 333.

### Run with the matched detector

The clean-clone run on 6d92ee2 took 40 min 23 s with the machine to itself: tests 19 s, `pll`
2386 s (specification stage 2244 s, faults stage 141 s) and `tank_tuning` 1317 s beside it, for
17,782 CPU-s of benches in all. The pump bench took 479 to 604 CPU-s a corner, the loop bench 1423
to 1622 and the model bench 340 to 435. The run before it on 2eb6d48 stopped at 55 min 40 s with
the model bench failed at typ and fast.

### Run with the faster switch drives, and the release run

The clean-clone run on 8bd2025 took 41 min 7 s with the machine to itself: tests 22 s, `pll`
2426 s (specification stage 2270 s, faults stage 156 s) and `tank_tuning` 987 s beside it, for
18,139 CPU-s of benches in all. `signoff run --release` on each configuration, from a clean clone
of a573aa7 (the same circuits and benches) while crossing and sample runs shared the machine, took
4434 s for `pll` and 541 s for `tank_tuning`; its `pll` figures equal those of the CI run.

### Run with the transistor runs beside the settling run

The clean-clone run on a41c25c took 35 min 25 s with the machine to itself: tests 21 s, `pll`
2087 s (specification stage 1992 s, faults stage 95 s) and `tank_tuning` 852 s beside it. The run
before it, on 9ae4288, took 35 min 51 s: tests 20 s, `pll` 2115 s (specification stage 1978 s,
faults stage 136 s) and `tank_tuning` 1149 s. Two changes came between them.

- The loop bench prints where its wall time goes, and its transistor chains (held start,
  oscillator bias run and the ten reference cycles) now run beside the settling run instead of
  after it. Each transistor run is released 50 ps either side of its own lock point's pump zero,
  which `settled_vs_pump` holds within 5 ps of the settled phase, so it does not wait for the
  settling run to end. In `signoff sim signoff/pll.toml loop --corner typ` on 7d4889f (the machine
  shared with other runs) the block runs took 63 s, the settling run 534 s, the two chains 438 and
  441 s and the model's response under a second, so the bench took about 600 s of wall time
  against about 960 s when the transistor runs followed the settling run (block runs, 513 s of
  settling run and 350 s of transistor runs in the run on 9ae4288). In the CI run the settling run
  took 504 to 524 s a corner and the chains 389 to 633 s.
- The pump fault is judged on a bench of its own, `pump_static`, which runs the static phase deck
  alone (the deck of every mismatch sample) at typ. The faults stage reran the whole pump bench
  for 470 CPU-s and now runs that deck for 149 CPU-s, and it caught the fault with a static phase of
  +80.0 ps against ±40 ps in the CI run on a41c25c (schematic). The new bench
  adds 150 CPU-s to the specification stage.

The specification stage did not get shorter. Its benches used 14,972 CPU-s on 8 cores in 1992 s,
7.5 cores on average, and its last benches (the osc bench, the pump samples and the model bench's
noise part) ended within three minutes of each other, so the stage is bound by its CPU and not by
the loop bench's chain. The mismatch samples keep the whole bench's static phase deck, 149 to 167
CPU-s each and 4577 CPU-s in all, because no shorter deck kept the nine zeros within 0.5 ps at slow
(failure notes, section Sign-off run time).

The CPU of each bench and corner, as `.ci/run` printed it (s, typ/slow/fast):

| Bench | 9ae4288 | a41c25c |
|---|---|---|
| loop | 1400/1289/1466 | 1373/1267/1425 |
| osc | 566/428/668 | 563/437/655 |
| pump | 480/434/470 | 453/431/471 |
| pump, 30 mismatch samples at typ | 4603 in all (148 to 168 each) | 4577 in all (149 to 167 each) |
| pump_static | not a bench | 150 at typ |
| model | 317/303/371 | 313/301/372 |
| model_loop | 198 at typ | 198 at typ |
| divider | 215/219/236 | 211/228/245 |
| cal | 194/189/270 | 212/204/279 |
| buffer | 15/15/17 | 15/16/16 |
| start (slow, -40 °C) | 142 | 136 |
| flow | 357 | 374 |
| logic | 46 | 50 |
| fault_pump | 470 (pump at typ) | 149 (pump_static at typ) |
| fault_filter | 196 (model_loop at typ) | 190 (model_loop at typ) |
| fault_search | 25 (logic) | 26 (logic) |
| tank (`tank_tuning`) | 45/41/55 | 45/36/56 |

Two more clean-clone runs followed on the same day. The run on b3fdd9d (the same benches and
circuits as a41c25c, with documents, the pending list's text and the rows' descriptions changed)
took 40 min 57 s: tests 21 s, `pll` 2419 s (specification stage 2302 s, faults stage 116 s),
`tank_tuning` 1032 s beside it. Every bench took about 15 % more CPU than on a41c25c (18,001 CPU-s
in all against about 15,600), as runs of the same decks on this machine have done before. Its
specification stage ended with the three model benches alone for about two and a half minutes,
since the model bench is one chain of runs that waited behind the pump samples for cores. From
2b12e8f on, the model bench's runs go ahead of the samples, as the loop bench's do. The run on
2b12e8f took 39 min 35 s: tests 22 s, `pll` 2333 s (specification stage 2229 s, faults stage 104 s)
and `tank_tuning` 1345 s beside it, with 17,674 CPU-s of benches, which is again about 13 % more than
on a41c25c for the same decks (loop 1830/1677/1844, osc 564/435/678, pump 487/456/504, model
390/370/460, samples 4873 in all, 155 to 188 each). The stage was bound by its CPU to the end: its
last benches finished within 20 s of each other, and 17,674 CPU-s on 8 cores take 2209 s against
its 2229 s. Its values.csv equals that of the run on a41c25c. A run of about 35 minutes on a quiet
machine can therefore take close to 40 on a busier one, and the next blocks must take CPU out of
the stage, not only wall time.

The figures of the runs on 9ae4288 and a41c25c are equal except those of the transistor runs, which
start from the pump's zero instead of the settled phase (loop bench, schematic with `tank_tuning` extracted): the
model's agreement moved from 15.72, 13.18 and 15.49 % to
15.56, 12.91 and 15.55 % (typ, slow, fast), and the clock's swing and duty by at most 0.03 % and
0.002 %.

### Runs with the oscillator regulator

Every bench that holds the oscillator now runs it on the regulator, preset to its settled state
with the oscillator's average current, and the `reg` bench is new. Two clean-clone runs were made
while the regulator was finished, with a helper's design runs sharing the machine in the first.
The run on 7c5e979 took 46 min 47 s: tests 20 s, `pll` 2767 s (specification stage 2622 s, faults
stage 144 s), `tank_tuning` 2072 s beside it. The run on c4b8ca5 took 41 min 5 s with the machine
to itself: tests about 20 s, `pll` 2423 s (specification stage 2292 s, faults stage 131 s) and
`tank_tuning` 1710 s beside it. Its loop bench at slow stopped on a repeated time in its settling
run's data file (failure notes, section Oscillator regulator), so its specification stage lacks that
bench's slow figures.

The CPU of each bench and corner in the run on c4b8ca5, as `.ci/run` printed it (s, typ/slow/fast),
against a41c25c:

| Bench | a41c25c | c4b8ca5 |
|---|---|---|
| loop | 1373/1267/1425 | 1651/1519 (stopped)/1692 |
| osc | 563/437/655 | 800/650/972 |
| pump | 453/431/471 | 416/370/441 |
| model | 313/301/372 | 456/412/548 |
| model_loop | 198 at typ | 283 at typ |
| divider | 211/228/245 | 188/198/222 |
| cal | 212/204/279 | 205/193/288 |
| buffer | 15/16/16 | 33/29/35 |
| reg | not a bench | 113/84/134 |
| start (slow, -40 °C) | 136 | 232 |
| flow | 374 | 432 |
| logic | 50 | 66 |

The run on 3ec359c, whose circuits equal c4b8ca5's and whose loop bench reads repeated times, passed
with exit 0 in 48 min 36 s: tests 19 s, `pll` 2877 s (specification stage 2748 s, faults stage
129 s) and `tank_tuning` 2185 s beside it. Its benches used 19,952 CPU-s in the specification
stage against 16,948 on c4b8ca5, of which the loop bench's whole slow run accounts for about 130 s
more; the rest is every bench running 10 to 15 % slower, as on b3fdd9d (loop 1842/1649/1991, osc
915/715/1100, model 496/432/579). That is over the 40 minutes of the budget, within the 50 that
hold once every block is built.

The regulator costs most in the osc bench (about 45 % more, since each of its 14 points a band now
starts from an operating point with the regulator in it) and the model bench (its rail terms run
the reg bench's supply decks). CI stays within 50 minutes, but with the quadrature output and the
drawn front still to come it has little room left.

### Run with the hot crossing rows

The limits now run the static phase's 30 mismatch samples at typ, slow and fast, and hold the
oscillator, start and regulator rows at fast with 125 °C and 1.14 V and at typ with 125 °C. The
clean-clone run on 08b36d5 took 93 min 17 s: tests 23 s, `pll` 5550 s (specification stage 5315 s,
faults stage 234 s) and `tank_tuning` 4195 s beside it. It ended FAIL on two pending lines that named
stretch rows, which were then taken out. Its specification stage used 40,645 CPU-s, 7.6 cores on
average, against 19,952 on 3ec359c. The 90 samples took 18,723 CPU-s of it (189 to 238 each), the new
osc_hot bench 1312 and 1390, the start bench at the hot crossing 158 and the reg bench there 142.
The other benches took 20 to 48 % more CPU than on 3ec359c with circuits that differ only in the
regulator's floor clamp, which is off at typ, slow and fast (loop 2243/2035/2388, osc 1319/985/1453,
model 724/627/856). Why the same decks took more CPU was not measured.

A first run on 786e536 was stopped after 25 minutes: with 64 jobs for signoff, the 90 samples took
the jobs ahead of the loop and model benches, which had not started. `make test` now gives `pll`
256 jobs, and every bench and sample starts at once and waits for a core in benches/spice.py.

The run is over the 50 minutes that the plan allows. The samples alone need about 39 minutes of the
8 cores, so the CPU must come out of the sample deck and the oscillator benches.

### Run with the samples last for cores

Since e82a611 a mismatch sample's runs wait for cores behind every other bench's runs (benches/spice.py).
The clean-clone run on e810d21 took 74 min 33 s with the machine to itself: tests 22 s, `pll`
4430 s (specification stage 4255 s, faults stage 174 s) and `tank_tuning` 1559 s beside it. Every
bench gave its figures, among them the reg and osc_hot benches, which had timed out behind the
samples on 0307df8. The specification stage used 32,388 CPU-s, 7.6 cores on average: the 90
samples 13,807 (142 to 173 each), the loop bench 1646 to 2088 a corner, the osc bench 900 to 1293,
osc_hot 1066 and 1179 and the reg bench 111 to 193. The same decks took about a fifth less CPU than
on 08b36d5; why was not looked into. The run is still over the 50 minutes that the plan allows; the
CPU must come out of the sample deck and the oscillator benches.

### Figures before and after

The table below holds every row of both configurations. The jitter row has no value in either run,
because the model bench prints no jitter at slow; at typ and fast the bench printed 0.869 and
0.553 ps in the run on 9545eeb, against 0.87 and 0.55 ps before. The figures that the benches print
besides their rows were compared at typ only, between `signoff sim signoff/pll.toml BENCH --corner
typ` on the code of 7c8a900 and the CI run on 9545eeb. Of the loop bench's 36 figures the lock error
moved by 0.004 ps, the settling run's share of the agreement from 2.175 to 2.146 % (the largest
share from 3.1564 to 3.1559 %), the first and last phase errors by at most 0.001 ps, the first
charges by 0.0004 fC, the duty cycle by 0.0002 %, the bias drift by 0.03 ppm, the start vctrl by
1 µV, the oscillator gain at N = 24 by one unit in its last digit and the settled phase by 0.0009 ps,
and the other 19 not at all. Of the model bench's figures only the oscillator gain at N = 24 moved,
by one unit in its last printed digit. The divider's figures did not move (`signoff sim` before and
after the deck split). No such comparison was made at slow or fast, where the table below holds the
rows only.

<!-- figures: generated by doc/timing_table.py, do not edit by hand -->

Before: the datasheet's rows at commit 7c8a900. After: the clean-clone CI run of 2026-12-21 on commit 9545eeb. A cell shows one figure where both runs agree to the printed digits.

Configuration `pll`:

| Row | Limit | Unit | typ | slow | fast | Other |
|---|---|---|---|---|---|---|
| cover_low | ≤ 6 | GHz | 5.465 | 5.492 | 5.392 |  |
| cover_high | ≥ 6.25 | GHz | 6.674 | 6.883 | 6.389 |  |
| band_overlap | ≥ 30 | % | 44.96 | 41.73 | 45.84 → 45.85 |  |
| gain_ratio | ≤ 1.6 |  | 1.158 | 1.156 | 1.33 |  |
| gain_ratio_stretch | ≤ 1.3 (stretch) |  | 1.158 | 1.156 | 1.33 |  |
| gain_ratio_single_bias | printed (stretch) |  | 1.8 → 1.811 | 2.065 | 3.165 |  |
| device_stress | ≤ 1.6 | V | 1.373 | 1.312 | 1.456 |  |
| start_cold | ≥ 0.4 | V |  |  |  | slow temp=-40: 1.07 |
| static_phase | ≥ -40 and ≤ 40 | ps |  |  |  | typ, 3sigma of 30 samples: -83.12 to 59.91 → typ, 3sigma of 30 samples: -83.95 to 60.59 |
| static_phase_corners | ≥ -40 and ≤ 40 | ps | -19.61 | 44.75 | -14.9 |  |
| counter_exact | ≤ 0 |  | 0 | 0 | 0 |  |
| force_error | ≤ 10 | mV | 1.01 | 2.04 | 0.42 |  |
| bandwidth_n24 | ≥ 1.95 and ≤ 4.05 | MHz | 2.999 | 2.611 | 3.308 → 3.303 |  |
| bandwidth_n25 | ≥ 1.95 and ≤ 4.05 | MHz | 2.979 | 2.609 | 3.337 → 3.334 |  |
| phase_margin_n24 | ≥ 55 | deg | 58.62 | 59.58 | 57.23 |  |
| phase_margin_n25 | ≥ 55 | deg | 58.65 | 59.58 | 57.21 |  |
| jitter | ≤ 1.5 | ps |  |  |  |  |
| jitter_stretch | ≤ 1.2 (stretch) | ps |  |  |  |  |
| reference_spur | ≤ -45 | dBc | -71.42 | -69.52 | -77.13 |  |
| cold_start | ≤ 50 | us | 30.1 | 30.11 | 30.06 |  |
| lock_typical | ≤ 40 | ps | 26.99 |  |  |  |
| lock_corners | ≤ 40 | ps | 26.99 | 58.04 → 58.08 | 11.44 → 11.49 |  |
| power | ≤ 36 | mW | 15.26 |  |  |  |
| model_agreement | ≤ 20 | % | 3.156 | 7.507 → 7.508 | 3.665 → 3.704 |  |
| transistor_count_typical | ≤ 0 |  | 0 |  |  |  |
| transistor_count_corners | ≤ 0 |  | 0 | 0 | 0 |  |
| transistor_sign_typical | ≥ 1 |  | 1 |  |  |  |
| transistor_sign_corners | ≥ 1 |  | 1 | 1 | 1 |  |
| clock_swing | ≥ 90 | % | 106.5 | 0 | 108.8 |  |
| clock_duty | ≥ 45 and ≤ 55 | % | 50.73 | 0 | 50.78 |  |
| logic_bench | ≤ 0 |  | 0 |  |  |  |
| logic_reset | ≤ 0 |  | 0 |  |  |  |
| flow_violations | ≤ 0 |  |  |  |  |  |
| slack_slow | ≥ 0 | ns |  |  |  |  |
| slack_fast | ≥ 0 | ns |  |  |  |  |
| divider_ratios | ≤ 0 |  | 0 | 32 | 0 |  |
| static_phase_typical | ≥ -40 and ≤ 40 | ps | -19.61 |  |  |  |
| phase_margin_loop_part | ≥ 55 | deg | – → 58.65 |  |  |  |

Configuration `tank_tuning`:

| Row | Limit | Unit | typ | slow | fast | Other |
|---|---|---|---|---|---|---|
| gain_ratio_tank | ≤ 1.6 |  | 1.155 | 1.156 | 1.312 |  |
<!-- end of generated figures -->

