Design review
=============

The plan was reviewed before design work started. Each finding below was shown on a concrete failing
case, and the plan was changed before the circuits were drawn up. The last column names the row or run
that now covers the case, or says that it is still to come.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The counter was gated off in lock, yet the lock monitor counts the divider output and the
       counter block also makes clk125. A stopped count reads zero and restarts the search, or holds
       and never sees a loss of lock.
     - serious
     - The reference divider by two always runs. In lock the counter counts the divider output;
       only the fvco/4 tap, the force gates and the PFD hold are off.
     - Still to come: logic bench drift case and the loop run with the monitor counting (the counter
       is not built yet).
   * - 2
     - With the divider at 16 the feedback runs at 375 to 422 MHz against 250 MHz, the PFD asks for
       down about 70 % of the time and the pump pulls a forced 0.60 V tap down by 0.1 to 0.5 V, so
       the trim counts are wrong.
     - serious
     - The PFD has a hold input that keeps both flip-flops reset during any force and until N is
       restored, and the pump current goes to its dump node while a force is set. Ladder taps settle
       21 pF within 1 µs.
     - Hold and force are built into ``pfd`` and ``charge_pump``. Row ``force_error`` (cal bench) is
       still to come.
   * - 3
     - Calibrated cold and warmed to 125 °C, varactor threshold drift moves vctrl past 0.85 V, and a
       monitor of ±4 counts at W = 128 is wider than a band, so the loop slips while locked is set.
     - serious
     - ``vctrl_monitor`` comparators step the band toward the middle. The lock monitor uses W = 2048
       and declares loss above 4 counts.
     - Still to come: logic bench slow-drift case and the model's temperature ramp.
   * - 4
     - At ss, 1.14 V and -40 °C the pair's Vthn + \|Vthp\| nears the supply, the current falls to a
       tenth of typical and the start-up gain drops below one. The 125 °C slow corner hides it.
     - serious
     - Pair lengths keep Vthn + \|Vthp\| near 0.95 V there, with a start-up gain of at least 2.5.
     - Row ``start_cold`` (start bench at slow, -40 °C).
   * - 5
     - A trim window of W = 256 gives a count difference of about 33, so ±2 counts is ±6 %, and with
       the secant error at the gain bound the crossover reaches 4.21 MHz at slow.
     - serious
     - Trim windows of W = 512, trim aimed at 2.8 MHz, secant error carried at the 1.6 bound.
     - Still to come: rows ``bandwidth_n24`` and ``bandwidth_n25`` (model).
   * - 6
     - The bandwidth was not defined. The design point has a 2.9 MHz crossover but a 4.4 MHz
       closed-loop -3 dB bandwidth, which fails 4.05 MHz.
     - serious
     - Loop bandwidth is the open-loop unity-gain frequency, where the phase margin is read. The
       -3 dB figure is printed for information.
     - Still to come: a model test on a loop with a known crossover.
   * - 7
     - A fixed tank capacitance bounded at the fast corner grows to 1.70 pF at slow and puts the top
       frequency at 6.11 GHz.
     - serious
     - The fixed part is bounded at typ (1.39 pF a side), so at most 1.53 pF at slow.
     - Row ``cover_high`` at slow (osc bench, schematic until the tank is drawn).
   * - 8
     - Varactor channels, pump drains and force gates add 0.3 to 0.4 pF to C2, which lowers the phase
       margin to 55 to 57° at the slow RC corner.
     - moderate
     - C2 counts every capacitance on vctrl. The osc bench measures the varactor part by .ac.
     - The osc bench prints ``cvctrl_ff``. Rows ``phase_margin_n24`` and ``phase_margin_n25`` are
       still to come.
   * - 9
     - A band span of 1.5 steps leaves 33 % overlap at typ, and a carry step of 1.1 LSB or the slow
       corner takes it to 24 to 27 %.
     - moderate
     - Span of at least 1.8 steps (70 MHz) at typ, carry step at most 1.2 LSB.
     - Row ``band_overlap`` at every corner; the osc bench prints ``carry_step_lsb``.
   * - 10
     - The benches added up to 174 to 230 core-minutes, and 704 oscillator points at the needed
       accuracy would take hours a corner.
     - moderate
     - Steady-state starts, no repeated block runs, loop runs first, and the cost of an oscillator
       point and a loop slice timed before the benches were written.
     - CI prints its duration; the timings are in the bench timing note.
   * - 11
     - A 13-bit ripple counter of dynamic toggles leaves its upper bits floating for most of a
       window, and at 125 °C leakage flips them.
     - serious
     - Dynamic toggles for the first three bits only, static ones above.
     - Still to come: row ``counter_exact`` (cal bench).

Second review of the plan
-------------------------

These cases were found by reading the plan. Each was tried with the shortest simulation that could
show it, or, for a part not built yet, its rule was written into the part's pending entry.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - Gain trim ends with vctrl forced to 0.85 V, the monitor's high threshold, and the first PFD
       pulse after release can move vctrl by 0.25 V in about 1 ns. The monitor flags, the band
       steps, and a second flag reruns the search, which ends in the same release.
     - serious
     - Force 0.60 V before release. The controller ignores monitor flags until lock is declared and
       after each band step, and acts only on a flag that persists for about 1 µs.
     - Row ``logic_bench``: its ``acquisition_flags`` test holds both flags through calibration,
       raises one in the first cycles after release and another 2 µs before lock, and checks that
       none of them steps the band, on every plant.
   * - 13
     - Sources and drains at vctrl put a varactor segment's C(V) slope where its gate bias is
       vctrl plus Vthn. With Vthn near 0.47 V at slow and -40 °C, a slope centred at 0.85 V needs a
       tap above the supply, so the top of the window would keep gain only from the tank swing and
       the gain ratio could break 1.6 at that crossing.
     - serious
     - Confirmed by simulation: a first cut reached a ratio near 2.2 there. The coupling capacitors
       now put 0.95 of the tank swing on each varactor gate, so each segment tunes over about 0.9 V,
       and the ladder stands on two diode-connected NMOS, so its taps follow the varactor threshold.
       The ratio is 1.12 to 1.22 at slow and -40 °C (bands 0, 8, 16, 24, 31). Longer channels were
       tried and rejected (0.08 V of shift for most of the varactor Q).
     - Row ``gain_ratio`` at every corner. The array was redesigned since (finding 16): the upper
       segments now sit on a follower one Vgs below vctrl, and the slow and -40 °C crossing gives
       1.24 (bands 0, 16 and 31, outside CI).
   * - 14
     - The benches set the divider only to 16 and 25, so a swapped programming bit or a modulus path
       too slow at some ratio would pass every row, and the CML and TSPC cells were never run at the
       search's top frequency.
     - serious
     - The divider bench drives the whole divider at the corner's highest oscillator frequency,
       measured in the same run (band 0, vctrl at the rail that gives the higher frequency), and
       counts input cycles in every output cycle for every ratio from 16 to 31. The loop bench runs
       the whole PLL at N = 24 as well as N = 25.
     - Project row ``divider_ratios`` at every corner, which now shows the divider failing at slow
       (finding 22, listed).
   * - 15
     - Six points 0.1 V apart give five secant gains centred at 0.40 to 0.80 V. A gain of 160 MHz/V
       that falls to 90 MHz/V at 0.85 V reads 1.28 from secants, while the true ratio is 1.78.
     - serious
     - The osc bench measures the local gain at every control voltage from 0.35 to 0.85 V from two
       points 10 mV either side of it, and takes the ratio of those.
     - Rows ``gain_ratio`` and ``gain_ratio_single_bias`` (osc bench); the test
       ``test_gain_ratio_sees_a_collapse_at_the_window_end`` carries the case's numbers.

Review of the landed first loop
-------------------------------

The landed circuits, benches and documents were read by a circuit designer and a verification
engineer, with two short single-block runs and the logs of a clean-clone CI run. The fixes below were
each shown by a run, named in the last column. Figures are from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 16
     - The coupling capacitors put 0.92 of the tank swing on every varactor gate and the six taps
       spanned 0.1 V, so single bias was as flat as segmented (1.19, 1.37 and 1.38 against 1.13, 1.43
       and 1.26). A varactor saw 1.43 V from gate to channel and an off bank plate 1.87 V, above the
       kit's 1.6 V safe-operating limit.
     - serious
     - The segments see 0.4 to 0.7 of the swing through 60 fF cap_cmim couplings. The lower
       three keep vctrl on their channels with gate taps from a ladder that stands on a diode NMOS,
       so their centres follow the threshold; the upper three take vctrl less one NMOS Vgs from a
       follower (80 µA, so that its pole is well above the loop) and their taps from a plain rppd
       divider. The off bank plates sit at 0.63 vdd. In the CI run on ca582cf the largest device
       voltage is 1.37, 1.28 and 1.46 V at typ, slow and fast, and single bias gives 1.99, 2.19 and
       4.23 against 1.15, 1.12 and 1.33 segmented.
     - Rows ``gain_ratio`` and ``device_stress`` at every corner, ``gain_ratio_single_bias``
       printed (osc bench). Crossings: 1.24 at slow and -40 °C and at fast, 125 °C and 1.14 V
       (bands 0, 16 and 31).
   * - 17
     - The pump's charge slope near lock was 169, 251 and 185 µA at 0.35, 0.60 and 0.85 V for
       300 µA (typ, code 16), so a trim aimed at mid-window gives 1.9 MHz at 0.35 V.
     - serious
     - The pump's steering switches are cascodes whose gates swing between two internal rails,
       split by code group so that every switch runs at one current density. The pump bench measures
       the incremental gain at codes 0, 16 and 31 and 0.35 to 0.85 V as a share of the corner's own
       pump unit. It is 0.79 to 0.91 at typ, but 0.68 to 0.94 over the corners, so neither ±5 % nor
       ±10 % holds, and the model takes the measured gain at the lock point.
     - Pump bench gain figures; rows ``bandwidth_n24`` and ``bandwidth_n25`` (model). The
       gain flatness is still open and listed.
   * - 18
     - The static phase error flipped sign between the window ends (+2.8 ps at 0.60 V, -13.1 ps at
       0.35 V), so the worst of three voltages spread by 21 ps sigma.
     - serious
     - The cascode switches keep their nodes away from the dump node, so the window-end charge
       of the first cut is gone at typ and fast (-19.5 and -14.7 ps, worst of codes 0, 16 and 31 at
       0.35, 0.60 and 0.85 V). Slow still reaches +44.5 ps at code 0 and 0.85 V, after three recorded
       attempts.
     - Rows ``static_phase`` and ``static_phase_corners`` (pump bench, codes 0, 16 and 31),
       and the planted fault ``fault_pump``. Both rows are listed as missed.
   * - 19
     - The output buffer's FO4 delay was 75 to 79 ps against an 80 ps half period at slow, and the
       single-ended AC-coupled chain sat at a rail at slow and at slow with -40 °C.
     - serious
     - Still open. Six CML-then-CMOS variants and nine tank-driven chains were tried; none
       toggles at 6.25 GHz at ss and 1.14 V, where an inverter's gain near its trip point is below
       one unless its input is already near rail to rail. The first-cut chain is kept, which works at
       typ, fast and fast with 125 °C and 1.14 V.
     - Rows ``clock_swing`` and ``clock_duty`` (loop bench, whole transistor run) and the
       buffer bench's 30 ns run at every corner and both crossings. Listed as missed at slow.
   * - 20
     - The transistor run gated nothing and read its sign from two vctrl samples that 40 mV of
       ripple decided. The tank started with 130 mA in the coil, the PFD was released before the
       varactor bias had settled, and N = 25 (p = 1001) hides a reversed ratio bus.
     - serious
     - The loop bench starts the tank at its steady state (coil current at its peak) and the divider
       and counter from preset states, takes the sign from the charge that the pump puts into the
       loop filter over the first reference cycle (vctrl averaged over whole ripple periods), and
       runs N = 25 with the divider 50 ps late and N = 24 with it 50 ps early, both about the
       settling run's settled phase, which is the lock point of the corner. The held start that
       finds the divider's phase is now 4.9 ns, against 14 ns before. The varactor bias is settled
       by a 30 ns run of the oscillator alone and set by .ic, since it drifts for about 20 ns.
     - Rows ``transistor_count_typical``, ``transistor_count_corners``,
       ``transistor_sign_typical`` and ``transistor_sign_corners``. The sign and count measurements
       have their own tests. In the loop bench's runs on 40ab3ee (schematic) at typ, slow and fast every count
       and every sign is right, and ``model_agreement`` is 4.3, 11.6 and 5.2 %.
   * - 21
     - The whole PLL had no operating point at slow and fast: the TSPC nodes have no DC path and the
       CML latch and the pair have balanced solutions.
     - serious
     - The loop deck takes the divider bench's start (CML latches by .nodeset, every TSPC node by
       .ic) and the counter's preset state. With the TSPC nodes set, the operating point converges
       at slow in 8 s; with only the CML nodesets it did not converge in 12 minutes.
     - Rows ``lock_corners`` and ``transistor_*_corners``: the whole-PLL runs now start and finish
       at slow and fast. ``lock_corners`` is missed at slow (55.6 ps in the CI run on ca582cf, schematic) through the pump's static phase
       there, and is listed.
   * - 22
     - At slow the oscillator reached 7.06 GHz while the divider was checked to 6.6 GHz, and a stall
       of the first cut cleared only once the input slowed.
     - moderate
     - The divider bench runs the oscillator at band 0 with vctrl at both rails, takes the
       higher frequency, counts every ratio from 16 to 31 there, and runs a stall and recovery case.
       At slow (6.90 GHz) and slow with -40 °C (6.93 GHz) the first TSPC cell still loses a clock:
       the converter's output is high for only 96 ps of 290 ps. A wider converter input fixed the even
       ratios but not the odd ones, and nine other attempts failed. The divider recovers once the
       input slows.
     - Row ``divider_ratios`` (listed as missed at slow), with ``stall_errors`` and
       ``recovery_errors`` printed.
   * - 23
     - ``overlap_pct`` with min turned into max still passed its tests, and the pump, osc, divider
       and start measurements had none.
     - serious
     - Known-answer tests with unequal values in both orders and garbled input for every
       measurement that picks a worst or solves a figure: overlap, crossing refinement, lock preset,
       start amplitude, device stress, pump charge, zero solve and worst pick, divider counts, clock
       swing and duty, counter reading, force error, the model's loop, noise and spur formulas, the
       transistor run's counts and charge sign.
     - pytest in CI (``tests/``).
   * - 24
     - Sixteen ngspice processes ran on eight cores, and the loop bench started last.
     - moderate
     - Every ngspice run waits until fewer ngspice processes than cores are running on the
       machine, and the loop bench is the first bench of the configuration.
     - CPU of each bench and corner and the CI duration, printed by ``.ci/run``.
   * - 25
     - A third to a half of the swing with step centres at the window edges gives only half an end
       slope inside the window, a ratio near 1.57 at typ, and a PMOS centre cannot go below
       |Vthp| of about 0.51 V at slow and -40 °C.
     - serious
     - The steps are spread from about 0.1 to 1.0 V, so the end segments sit about 0.2 V
       outside the window for a varactor swing amplitude of 0.25 to 0.35 V. The arrangement was
       chosen from a large-signal C(V) table of one segment at both crossings (the varactor table in
       the documents, with its generator).
     - Row ``gain_ratio`` and the osc bench's crossing runs (1.24 at both).
   * - 26
     - With ±10 % of pump gain the bandwidth spreads to 1.95 to 3.97 MHz, and with the full ±21 % to
       1.74 to 4.32 MHz.
     - serious
     - The pump cannot hold ±5 %, so the trim windows are 1024 cycles (``TRIM_WINDOW``) with
       ``TRIM_K`` = 168, which halves the count term; cold start grows by 8.2 µs.
     - Rows ``bandwidth_n24``, ``bandwidth_n25`` and ``cold_start`` (model, with the RTL's
       trim).
   * - 27
     - 0.4 to 0.5 V of CML swing needs a gain of 2.1 to 2.6 at 6.25 GHz to reach 90 % of 1.14 V,
       and an inverter's gain there is below one at fan-out 4.
     - serious
     - See finding 19: still open at slow.
     - Buffer bench at slow with -40 °C and 125 °C; rows ``clock_swing`` and
       ``clock_duty``.
   * - 28
     - With the gain reversed, a stalled divider drives vctrl to vss, so band 0 at vdd would be the
       wrong top-frequency test.
     - moderate
     - The oscillator gain stays positive, and the divider and cal benches run band 0 at both rails
       and take the higher frequency.
     - Rows ``divider_ratios`` and ``counter_exact``.
   * - 29
     - The loop bench needed about 27 CPU minutes at typ with a separate held run.
     - moderate
     - The held start is cut to one reference period and a margin (about 40 s of CPU against 104 s),
       and the loop bench takes its lock points from the model's block runs instead of its own.
     - CPU of each bench and corner, printed by ``.ci/run``.
