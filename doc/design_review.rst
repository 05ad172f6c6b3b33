Design review
=============

The plan was reviewed before design work started. Each finding below was shown on a concrete failing
case, and the plan was changed before the circuits were drawn up. The last column names the row, test
or run that now covers the case, or says what does not cover it yet.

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
     - The cocotb test ``drift_lost`` in ``tb/test_controller.py`` (row ``logic_bench``, on the typ,
       slow, fast and falling-gain plants) lets the locked oscillator drift by 1.8 % with both
       monitor flags held low. The lock monitor, which counts fb over windows of 2048 controller
       cycles, sees the loss, reruns the search and relocks in the nearest band. On transistors, row
       ``counter_exact`` (cal bench) counts a tap window and then an fb window after the select
       changes, and the bench fails unless clk125 from the reference divider runs at 125 MHz. The
       loop bench's whole-PLL runs keep the counter counting fb as in lock, but read neither its
       count nor the monitor's flags.
   * - 2
     - With the divider at 16 the feedback runs at 375 to 422 MHz against 250 MHz, the PFD asks for
       down about 70 % of the time and the pump pulls a forced 0.60 V tap down by 0.1 to 0.5 V, so
       the trim counts are wrong.
     - serious
     - The PFD has a hold input that keeps both flip-flops reset during any force and until N is
       restored, and the pump current goes to its dump node while a force is set. Ladder taps settle
       21 pF within 1 µs.
     - Hold and force are built into ``pfd`` and ``charge_pump``. Row ``force_error`` (cal bench,
       every corner) steps vctrl from 0.60 V through the 0.35, 0.85 and 0.60 V taps for 1 µs each,
       with the PFD held, the pump at code 16 and the loop filter on vctrl. Over the last 100 ns of
       each step the reference and an fb clock at the search's top frequency divided by 16 run into
       the held detector, and vctrl is read against its tap at the end of the step. Every test of
       the logic bench also fails on a PFD released while vctrl is forced.
   * - 3
     - Calibrated cold and warmed to 125 °C, varactor threshold drift moves vctrl past 0.85 V, and a
       monitor of ±4 counts at W = 128 is wider than a band, so the loop slips while locked is set.
     - serious
     - ``vctrl_monitor`` comparators step the band toward the middle. The lock monitor uses W = 2048
       and declares loss above 4 counts.
     - The cocotb test ``drift_follow`` in ``tb/test_controller.py`` (row ``logic_bench``, on the
       typ, slow, fast and falling-gain plants) slows the locked oscillator by 1.1 % at 150 ppm/µs
       with the monitor reading the plant's vctrl. It checks that the band steps one at a time
       toward higher frequency, more than 20 µs apart, that lock holds and that vctrl ends inside
       the window. The test ``drift_lost`` shows the lock monitor at W = 2048 declaring a loss. The
       drift in both tests is a uniform scale on the plant's tuning table, though. No run
       calibrates the transistor loop cold and warms it to 125 °C, and the model has no temperature
       ramp, so following the varactor threshold drift itself is not shown yet.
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
     - Rows ``bandwidth_n24`` and ``bandwidth_n25`` (model bench, every corner). The bench trims
       as the controller does, from counts of the corner's own curve at 0.35 and 0.85 V over
       ``TRIM_WINDOW`` cycles (1024 since finding 26) with ``TRIM_K``, and at N = 24 it takes the
       code that the RTL's cold start chose on the corner's plant. The crossover is then read with
       the pump gain and the local oscillator gain at the lock point, so the count resolution and
       the secant error both enter.
   * - 6
     - The bandwidth was not defined. The design point has a 2.9 MHz crossover but a 4.4 MHz
       closed-loop -3 dB bandwidth, which fails 4.05 MHz.
     - serious
     - Loop bandwidth is the open-loop unity-gain frequency, where the phase margin is read. The
       -3 dB figure is printed for information.
     - The pytest ``test_crossover_and_margin_of_a_known_loop`` in ``tests/test_model.py`` checks
       the model's crossover and margin against a third-order loop solved by hand (unity gain at
       the geometric mean of zero and pole, 61.93°). The test
       ``test_closed_loop_is_n_in_band_and_3db_above_crossover`` checks that the -3 dB figure lies
       1.2 to 2.5 times above the crossover. The model bench reads ``bandwidth_n24`` and
       ``bandwidth_n25`` from the crossover and prints the -3 dB figure (``bw3db_n24_mhz``) for
       information.
   * - 7
     - A fixed tank capacitance bounded at the fast corner grows to 1.70 pF at slow and puts the top
       frequency at 6.11 GHz.
     - serious
     - The fixed part is bounded at typ (1.39 pF a side), so at most 1.53 pF at slow.
     - Row ``cover_high`` at slow (osc bench, with ``tank_tuning`` from its extraction since the
       block was drawn). It reads 6.88 GHz at slow in the CI run on 9545eeb.
   * - 8
     - Varactor channels, pump drains and force gates add 0.3 to 0.4 pF to C2, which lowers the phase
       margin to 55 to 57° at the slow RC corner.
     - moderate
     - C2 counts every capacitance on vctrl. The osc bench measures the varactor part by .ac.
     - Rows ``phase_margin_n24`` and ``phase_margin_n25`` (model bench, every corner). The model
       bench adds the oscillator's vctrl capacitance, from its own .ac run at band 16 and 0.60 V,
       and the held pump's output capacitance, force gates included, to the filter's C2 before it
       reads the margin, and prints the sum as ``c2_total_pf``. The osc bench prints
       ``cvctrl_ff``. The monitor's input capacitance (``monitor_cin_ff``, cal bench) is printed
       but not added.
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
     - Row ``counter_exact`` (cal bench, every corner, so at 125 °C at slow). The counter starts
       from a preset that carries the tap window into bit 12, counts a tap window at the highest
       tap frequency of the search and an fb window, and then holds its count for 1 µs with the
       gate closed before it is read and cleared.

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
       \|Vthp\| of about 0.51 V at slow and -40 °C.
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

Review of the landed logic, model and layout
--------------------------------------------

The landed circuits, benches and documents were read again, with the logs of one clean-clone CI run
on 7c8a900. That run took 92 minutes and met 24 of the 34 items of the ``pll`` configuration, and
``tank_tuning`` was signed off. The loop was also worked out apart from the model, as a third-order
loop from the R, C1, C2, oscillator gain and pump current that the model bench prints. It gave the
model's crossover within 0.01 MHz at every corner, and the same phase margin once the half-period
sampling delay was included.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 30
     - The specification asks for a CML-to-CMOS output buffer, but ``buffer`` is a single-ended
       inverter chain driven from the tank, with a dummy load on inn. At slow it sits at a rail, so
       the swing and the duty cycle read 0 and the jitter has no figure.
     - serious
     - A CML stage takes both tank outputs, and CMOS stages at a fan-out of 1.2 or less follow it.
       The chain is chosen by a buffer study at slow before it is fixed.
     - Closed: ``buffer`` is a CML pair without a tail on both tank outputs, then eleven
       inverters at fan-out 1.2 with every second one AC-coupled and self-biased, chosen by
       ``make buffer-study`` (failure notes, Buffer). The buffer bench runs it from the tank's own
       waveform at every corner and both crossings (rows ``buffer_swing``, ``buffer_duty`` and
       ``buffer_device_voltage``), and the whole PLL in lock gives 105.9 % swing and 50.4 % duty
       at slow and a jitter of 1.24 ps there (CI run on f95ee63).
   * - 31
     - The pump's unit sinks are 8/2 µm at 12.5 µA, which puts them in weak inversion. There the
       current mismatch (σVth times gm/Id) and the current noise (which follows gm) are both largest
       for their area. The pump's bias and units give the largest jitter term, 503 fs at typ and
       664 fs at slow.
     - serious
     - The units work in moderate inversion where the headroom allows, and the mirror gates are
       low-pass filtered. The pump bench prints each unit's margin to saturation at codes 0 and 31.
     - Pump bench figures ``margin_*`` (codes 0 and 31, both window ends). Rows ``jitter`` and
       ``static_phase``. Open: the units keep their sizes, and the mirror gates are not filtered,
       because a filter with its pole below the 10 kHz start of the jitter band needs about 1 MΩ,
       whose own noise below the pole is larger than the white noise of the diode that it
       removes. See Design failures, section Pump and PFD.
   * - 32
     - The loop settles at -26.5 ps at typ and -57.0 ps at slow, while the pump bench gives -9.8
       and -26.6 ps at the same code and vctrl. The bench puts the offset on the measured cycle
       only, so it misses the charge that the pump's rails and replica loop carry from one cycle to
       the next.
     - serious
     - The pump bench holds the offset on every cycle, as the loop does in lock, and bench and loop
       agree within 5 ps.
     - The pump bench holds the fb offset on every one of eight edges, and the switch rails
       settle within two cycles. Rows ``static_phase_corners``, ``lock_corners`` and
       ``settled_vs_pump`` (the loop's settled phase against the pump bench's zero, within 5 ps).
   * - 33
     - The run took 92 of the 120 minutes that CI allows, before the controller's flow was added.
       The faults stage reran the whole model bench at one corner after another on two busy cores,
       for about 17 minutes.
     - serious
     - The plan's verification section cuts the benches to a budget of 60 minutes with the flow:
       a short static-phase deck for the mismatch samples, single bias on five bands, a loop part
       of the model bench for the filter fault, and a loop bench that runs only the block
       simulations that its own figures need.
     - CI wall time of each stage and CPU of each bench, printed by ``.ci/run``. See Bench timing,
       section Sign-off run within an hour.
   * - 34
     - Rows 1 to 8 of this table still said that their cover was to come, though the logic bench,
       the counter, the cal bench and the model had landed.
     - moderate
     - Each row names the test or run that covers it, or says what does not cover it yet.
     - This table.

Review of the slow-corner plan
------------------------------

One reviewer read the specification and the revised plan and worked the changed parts through by
hand, without simulation, and the plan was fixed as below. The reviewer found two points sound: one
oscillator period is the short clock phase of the first TSPC cell in both CML modes, and the 36 mW
power row holds with a 14 mW buffer.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 35
     - The inputs of a chain at fan-out 1.2 into 150 fF add up to about 750 fF, and with the drains
       the chain switches about 1.3 pF. That is 11.5 mW at typ before the CML stage, against a
       budget of 10 mW. A self-biased first inverter only recentres the swing and does not enlarge
       it.
     - serious
     - The buffer's budget is 14 mW. The study prints the switched capacitance and the power, and
       the size of the first CMOS stage is the lever on the buffer's jitter.
     - Closed: ``make buffer-study`` on b8702f3 prints 1.24 pF and 11.1 mW at typ for the chain,
       and the buffer bench gives 13.2 mW at typ for the whole buffer. The buffer's edge term is
       88 fs at slow, 87 fs of it from the first coupled stage, and the whole PLL takes 24.0 mW at
       typ (CI run on f95ee63).
   * - 36
     - The pump's headroom was argued at the wrong end of the window. At slow and 0.85 V the PMOS
       unit and its switch share 0.29 V, not 0.35 V, and a unit with a saturation voltage of 0.2 V
       under a cascode switch goes 50 mV into triode at code 31.
     - serious
     - The top of the window sets the sizing. Every unit stays at least 50 mV above its saturation
       voltage at both ends of the window at ss and 125 °C, and the margin is printed at codes 0
       and 31.
     - Pump bench figures ``margin_*`` (codes 0 and 31, both window ends), listed as missed in
       the pending list. Open: at slow the sources are 73 mV into triode at 0.85 V and the sinks
       22 mV at 0.35 V. A resizing that meets every margin moved the zeros at code 0 to +87 and
       -53 ps, through the dump node's offset. With the idle groups held off, a resizing that met
       every margin at the operating point lost the gain at 0.85 V instead, because the switch
       that is left 60 mV works in triode (Design failures, section Pump and PFD).
   * - 37
     - ±15 ps of systematic and 25 ps of random static phase add up to exactly the 40 ps limit. The
       random part grows at slow, where the reset pulse and the gate delays are longer, so a pump
       that meets both parts at typ reaches about 46 ps at slow.
     - serious
     - ±10 ps systematic, 25 ps at 3σ random at slow, and 5 ps for the spread of a σ taken from
       30 samples. The same 30 seeds also run at slow and at slow with -40 °C from a make target,
       and their results are recorded.
     - Rows ``static_phase`` and ``static_phase_corners``. The make targets ``pump-groups`` (30
       seeds with mismatch on one device group at a time) and ``pump-slow-samples`` (30 seeds at
       slow and at slow with -40 °C), recorded in Design failures, section Pump and PFD.
   * - 38
     - The plan's CPU budgets, with the faults and the drawn block, add up to about 440
       CPU-minutes. That is 61 minutes at the 7.2 cores that the last run kept busy.
     - serious
     - The loop bench comes down to 40 minutes a corner, or the two configurations run side by
       side.
     - CI wall time of each stage and CPU of each bench, printed by ``.ci/run``. See Bench timing,
       section Sign-off run within an hour.
   * - 39
     - The plan gave the divider's top frequency as 6.93 GHz in one place and 7.06 GHz in another,
       timed the first TSPC cell's short phase at the CML output rather than at the cell's clock
       pin, and named only 125 °C.
     - moderate
     - The phase is measured at the cell's clock pin at the divider bench's top frequency, at
       125 °C and at -40 °C.
     - Closed: the divider bench prints ``clk1_short_phase_ps`` at the first cell's clock pin at
       its top frequency. It reads 123.6 ps at slow (6.929 GHz) and 121.5 ps at slow with -40 °C
       (6.942 GHz), and every ratio counts right at both (failure notes, Divider). The limit was
       the converter, not node x.

Review of the landed slow-corner work
-------------------------------------

The landed circuits, benches and documents were read with one clean-clone CI run (43ff3ef) and the
waveforms of its N = 25 transistor run and settling run at typ.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 40
     - At code 0 the switches of the 31 disabled units still toggled every cycle and moved
       C × (vctrl - dump) between vctrl and the dump node. The nominal zeros at typ were -20.4,
       -5.9 and +16.7 ps at 0.35, 0.60 and 0.85 V at code 0, against -4 to -13 ps at codes 16 and
       31.
     - serious
     - Each code group has its own gated second stage, which holds the group's steering switches
       off while the code leaves it out.
     - Row ``static_phase_corners`` and the pump bench's nine zeros, now one-signed at every corner:
       -3.1 to -8.2 ps at typ, -11.2 to -15.5 ps at slow and -1.4 to -5.3 ps at fast (pump bench,
       schematic, Design failures, section Pump and PFD).
   * - 41
     - The loop settles 9.0, 6.8 and 5.4 ps earlier than the pump bench's zero at slow, typ and
       fast.
     - serious
     - Find the cause with the loop's own fb edge and vctrl ripple in the pump bench, with input
       stages that keep the divider's load.
     - Closed: row ``settled_vs_pump`` is met at every corner, -0.57, -1.22 and -0.06 ps at typ, slow and fast
       (clean-clone CI run on 8caedb8, schematic). The
       causes were the settling run's tanh fb edge (-4.5 to -5.0 ps), the route loads that the pump
       bench left out (-1.0 to -2.4 ps) and the divider's own slow fb edge, now driven by two
       inverters (Design failures, section Pump and PFD).
   * - 42
     - Three timing groups of minimum-size devices (detector flip-flops, output stages, pump drivers)
       give about 8 ps of static phase spread by point at typ.
     - serious
     - Four times the gate area by width at minimum length, behind input stages.
     - Closed: row ``static_phase`` is met at typ, -37.3 to +18.0 ps from 30 samples (signoff sim
       of the pump bench on 10acdec, schematic). Behind the input stages, the flip-flops and reset
       path are four times; the first output inverters and the last stages are twice, since at four
       times the model's held-stage noise at the first ones' output no longer fell off within its
       band; the pump's first driver stages are four times. Before the last two steps the band was
       -42.8 to +22.8 ps (clean-clone CI run on 8caedb8), and ``make pump-groups`` on 8caedb8 gave
       the detector's groups 3.5 to 3.6 and 3.3 to 3.4 ps by point and the pump drivers 5.8 to
       7.5 ps (Design failures, section Pump and PFD).
   * - 43
     - The first TSPC cell's slowest node beats its clock phase by 14 ps at slow's top frequency,
       ratio 19 fails at 6.98 GHz, and the divider bench drives the CML cell from a sine smaller
       than the tank's swing. The front was never extracted.
     - serious
     - Draw the front and hold it to a row at 2 % above the reachable top frequency, driven by the
       tank's waveform.
     - Row ``front_overspeed`` of the ``divider_front`` limits, listed as not built. Open until the
       front is drawn.
   * - 44
     - The highest frequency at fast is 6.38 GHz against the 6.25 GHz that must be covered, and
       about 20 fF a side of new tank load lowers it by 0.7 %.
     - moderate
     - Count every new input pair in the oscillator bench's tank load and take fixed capacitance
       out of the tank rather than moving the range's other end.
     - Row ``cover_high``. The quadrature input pair joins the tank load when that block is built.
   * - 45
     - The buffer spends 13.25 mW on a load whose own CV²f is 1.35 mW, with a fan-out of 1.2 set
       before the restoring stages existed.
     - moderate
     - A study of a larger fan-out with restoring stages when the buffer is drawn.
     - Row ``power``. Open, later work.
   * - 46
     - clk_out swings -0.06 to 1.28 V at typ (111.6 %), and 140 mV of that lies past the rails.
     - moderate
     - Give the settled high and low levels beside the peak-to-peak swing in the datasheet.
     - Row ``clock_swing``. Open, the datasheet does not give the settled levels yet.
   * - 47
     - The edge jitter leaves out the detector flip-flops' clocked arcs, TSPC clock to q and the
       buffer's CML pair, and divides the detector's set nodes by their slower precharge edge.
     - moderate
     - Model the reworked detector's arcs as they switch.
     - Row ``jitter`` and the pending row ``edge_jitter_scope``. Closed for the detector: the
       model bench walks each edge of up and dn back through the input that switched last (the
       leading edges through the input stages and the flip-flops' clocked arcs, the trailing edges
       through the set nodes' falling edges) and integrates each stage's noise current over its
       edge; tests with known answers in ``tests/test_model.py``. PFD term 102 fs at typ and
       164 fs at slow, against 265 and 411 fs before (``signoff sim`` of the model bench on
       846d84d, estimate from device noise; Design failures, section Model). Open for the divider's
       TSPC clock to q and the buffer's CML pair, which the pending row holds.

Review of the plan for the matched detector, the drawn front and the quadrature output
--------------------------------------------------------------------------------------

The specification, the revised plan, the new rows, the landed circuits and the figures of the CI
run on 43ff3ef were read, and the changed parts were worked through by hand.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 48
     - The row's figure is each sample's farthest point with its sign. With zeros at -10 and
       +10 ps and 6 ps of spread its standard deviation is about 15 ps and the band about ±43 to
       ±46 ps, so a sum of systematic and random parts does not bound the row.
     - serious
     - All nine nominal zeros on one side of zero, or every zero within ±6 ps.
     - Row ``static_phase`` and the pump bench's nine zeros at three corners (entry 40).
       The 30 samples at typ give a band of -54.3 to +38.5 ps, against -84.8 to +63.9 ps before.
       Each point's sigma is 9.4 to 12.6 ps and the farthest point still changes sign between
       seeds, so the row is still missed, and its random part stays with the matched detector.
       On 10acdec the nine zeros are -5.4 to -11.0 ps at typ, -12.9 to -22.4 at slow and -2.1 to
       -6.9 at fast, one sign everywhere, and the band at typ is -37.3 to +18.0 ps (entry 42).
   * - 49
     - At the same W/L, twice W and L on the timing path quadruples load and delay and halves the
       threshold spread, so the delay spread and the edge noise double.
     - serious
     - Gate area by width at minimum length with loads scaled; long channels for current sources
       only.
     - Rows ``static_phase`` and ``jitter``. The detector's timing path takes gate area by width
       at minimum length (four times, the output inverters twice, the pump's first stages four
       times). The jitter at slow, an estimate from device noise, is 0.996 ps with a PFD term of
       411 fs (signoff sim of the model bench at slow on 10acdec, model fed by schematic runs;
       1.31 ps and 958 fs in the clean-clone CI run on 8caedb8); the static_phase band is in
       entry 42.
   * - 50
     - Switching the quadrature input pair's current changes the tank load by 5 to 12 fF a side,
       which moves the locked loop's phase by 60 to 150 ps.
     - serious
     - Keep the input pair biased in both states and switch only the latch tails and the chains.
     - Row ``quadrature_toggle``, listed as not built.
   * - 51
     - The divider bench's top at slow is 6.916 GHz and ratio 19 fails at 6.98 GHz, so a fixed
       7.0 GHz row is missed on today's schematic.
     - serious
     - The row counts every ratio at 2 % above the corner's reachable top.
     - Row ``front_overspeed``, listed as not built.
   * - 52
     - Stepping the front's frequency by 50 MHz until a miss would take 35 CPU-minutes or more a
       corner at typ.
     - serious
     - One pass of every ratio at the row's frequency in CI, and the open search as a recorded make
       target.
     - CI wall time. Open until the front's bench exists.
   * - 53
     - A faster fb edge moves the bench's zero positive while the loop sits below it, so input
       stages alone do not equalise the two.
     - moderate
     - Find the cause first with the loop's own fb edge and ripple.
     - Closed with entry 41: the settling run drives fb with the pump bench's 50 ps ramp and the
       divider ends in a two-inverter driver, so the real fb edge is close to that ramp.
   * - 54
     - Held idle groups would leave the switch-gate rails sagging by about 5, 15 and 25 mV at codes
       0, 16 and 31 at slow, about 10 ps between codes at 0.5 ps a millivolt.
     - moderate
     - A gated driver whose group is idle toggles a dummy load of the same switch gates.
     - A rail run at slow with every gated stage and its dummy, at codes 0, 16 and 31 and three
       control voltages: vgn and vgl keep their cycle means within 0.7 mV of each other, against
       12.7 and 9.8 mV with the dummy loads taken out (Design failures, section Pump and PFD).

Review of the landed static phase work
--------------------------------------

The landed circuits, benches and documents were read with one clean-clone CI run (a8d1521) and the
waveforms of its N = 25 transistor run at typ. The supply figures come from that run's osc and start
decks with only the supply sources changed.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 55
     - The oscillator moves by -802 MHz/V of supply at typ in band 16 at 0.60 V, so 1 mV rms of
       white supply noise from 10 kHz to 100 MHz gives 1.8 to 2.2 ps by itself against the 1.5 ps
       row, and no row constrains it.
     - serious
     - A dedicated regulator for the whole ``vco`` cell, with rows on the oscillator's frequency.
     - Rows ``supply_pushing`` and ``supply_jitter`` on the ``reg`` and model benches. The
       regulator's own share of the pushing is 5.3 MHz/V at slow and the row reads 46.6 MHz/V there (clean-clone CI run on c4b8ca5),
       because the divider's and buffer's inputs on vdd push the tank by -39.5 MHz/V, so the row
       stands open in the pending list. ``supply_jitter`` reads 0.269 ps at slow (signoff sim of
       the reg and model benches on c4b8ca5's regulator, schematic with tank_tuning extracted,
       jitter an estimate from device noise).
   * - 56
     - CI took 47 min 0 s on a8d1521 against 34 on 43ff3ef. The 30 pump samples took 190 to 226
       CPU-s each and the pump fault reran the whole pump bench (725 CPU-s), and the quadrature,
       front and regulator benches would add about 15 minutes.
     - serious
     - The samples run the shortest deck that keeps the nominal zeros within 0.5 ps of the whole
       bench's, the pump fault gets a short bench, CI within 50 minutes.
     - CI wall time. The clean-clone run on a41c25c took 35 min 25 s, and the runs on b3fdd9d and
       2b12e8f (the same decks) 40 min 57 s and 39 min 35 s with 13 to 15 % more CPU on every
       bench. The model bench's runs now go ahead of the pump samples. The pump fault runs the
       static phase deck alone (bench ``pump_static``, 149 CPU-s against 470) and the loop bench's
       transistor runs go beside its settling run. The samples keep the whole bench's deck, because
       no shorter deck kept the nine zeros within 0.5 ps at slow (Design failures, section Sign-off
       run time), and the specification stage is bound by its CPU, 7.5 cores busy on average
       (Bench timing, section Run with the transistor runs beside the settling run).
   * - 57
     - Static phase under mismatch has 2.7 ps of margin at typ (band -37.3 to +18.0 ps) and none
       at slow, where the same seeds give -59.1 to +14.6 ps, and -48.7 to +28.4 ps at slow with
       -40 °C.
     - moderate
     - No row change, since the row asks typ. The timing path's gate area stays the lever, and
       every change to the detector or the pump reruns the samples at slow.
     - Row ``static_phase`` and ``make pump-slow-samples``. Open at slow: on 7d4889f the 30
       seeds (pump bench, schematic) give -59.1 to +14.6 ps at slow and -48.7 to +28.4 ps at slow with -40 °C (sigma by
       point 8.2 to 11.7 ps), the same as on 10acdec, because the samples keep the whole bench's
       deck, which no shorter deck matched within 0.5 ps at slow (Design failures, section Sign-off
       run time).
   * - 58
     - At fast with 125 °C and 1.14 V the model bench stopped on the DC sweep of the divider's held
       stage at clk1 ("trouble with node inp" at 0.46 V), so that crossing had no jitter, bandwidth
       or margin.
     - moderate
     - Mend the held stage's sweep and run the model bench at both crossings.
     - Closed: each held stage's trip-point sweep holds the outputs of the stages that it drives
       at a rail, and the model bench finishes at both crossings. At the hot crossing it gives
       bandwidths of 2.865 and 2.871 MHz, phase margins of 57.3°, a cold start of 29.98 µs and a
       jitter of 0.586 ps, and at the cold crossing 2.886 and 2.906 MHz, 58.8° and 58.9°, 30.45 µs
       and 1.020 ps (signoff sim of the model bench on 7d4889f with the mended sweep, model fed by
       schematic runs with tank_tuning extracted, jitter an estimate from device noise; crossing
       record, section Model at both crossings).

Review of the plan for the oscillator regulator
-----------------------------------------------

The findings below are those of the design review of the architecture, section Review of the plan
for the oscillator regulator, with what the landed regulator does about each. Figures are from the
clean-clone CI run on c4b8ca5 (schematic with tank_tuning extracted) unless a row names another
run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 59
     - A fixed 1.08 V rail leaves the pass device 60 mV at ss, 1.14 V and 125 °C, in triode.
     - serious
     - The rail follows the core's threshold sum through a replica of one core half, low when hot
       and high when cold, and fixed capacitance outside the drawn tank takes back the range.
     - Row ``regulator_headroom``: 52.3 mV at slow with the heaviest band's current, 170 mV at
       fast (reg bench, CI run on c4b8ca5, schematic with tank_tuning extracted). The rail is 0.931 V at slow, the highest that keeps the
       margin, because the kit's model puts the saturation voltage at 0.15 V or more at 125 °C;
       at slow and -40 °C it runs in dropout at 1.12 V. 87 fF a side in ``vco`` bring the highest
       frequency at slow to 6.831 GHz against 6.871 GHz before (osc bench, CI runs on c4b8ca5 and
       a41c25c). The lower rail moved
       the varactor taps with it and raised the gain ratio at slow from 1.15 to 1.57 (same runs; Design
       failures, section Oscillator regulator).
   * - 60
     - A start read after the rail reaches 95 % and a transient pushing measurement overrun their
       budgets.
     - serious
     - The start runs on a regulator preset to its lowest settled rail, and the pushing is the
       product of the rail's DC transfer and the oscillator's pushing against its rail, plus the
       direct coupling, checked by one regulated run.
     - Rows ``start_cold`` (1.02 V at slow with -40 °C from a rail preset 20 mV under its settled
       value) and ``supply_pushing`` (product and check printed by the reg bench, 46.6 and 50.8
       MHz/V at slow).
   * - 61
     - A reference powered from the rail has a stable state at vosc = 0, and a slow filter leaves
       the rail short when the wait ends.
     - serious
     - A start-up circuit, a fast start of the reference filter, the settle measured from power-on
       in the controller's order, the wait at the worst settle plus 20 %, and the search only on a
       nonzero count.
     - Row ``regulator_settle`` (4.92 µs at slow, the worst corner) and ``REG_WAIT`` = 750 cycles
       (6 µs). The logic bench's tests ``supply_wait`` and ``rail_fail`` cover the wait and a
       rail that never comes up, which ends in cal_fail.
   * - 62
     - A sharp high-pass for the loop's error transfer underestimated the supply noise.
     - moderate
     - The model shapes both rail terms by 1/(1 + L).
     - Rows ``regulator_jitter`` (0.170 ps at slow) and ``supply_jitter`` (0.269 ps at slow, 2.63 ps
       bypassed), model bench, estimates from device noise.
   * - 63
     - reg_bypass written in lock steps the rail by 90 to 140 mV and loses lock.
     - moderate
     - The bit takes effect at the next start, as the ratio does, and the controller waits again.
     - Logic bench test ``bypass_in_lock``: the read-back changes, the output does not, and lock is
       held.
   * - 64
     - At fast with 125 °C the rail fell to 0.647 V and bands 23 to 31 did not start from rest.
     - serious
     - A clamp holds the replica at a floor from a rail-powered constant-gm cell: 0.747 V there.
     - Rows ``cover_low_hot``, ``band_overlap_hot``, ``band_overlap_typ_hot`` (osc_hot bench, CI run
       on 08b36d5, schematic with tank_tuning extracted).
   * - 65
     - The up pulse outlasted the dn pulse by 12 ps at slow, so the pump's zeros sat at -13 to -22 ps.
     - serious
     - The upb first inverter's pull-down at 2.8 µm.
     - Zeros within ±5.6 ps at every corner (pump bench, CI run on 0307df8, schematic);
       ``static_phase`` still missed at slow.
   * - 66
     - At 125 °C the gain ratio ran only at fast; at typ it is 1.92.
     - serious
     - Not mended; three attempts in the failure notes.
     - Row ``gain_ratio_typ_hot``, pending (osc_hot bench, CI run on f249a27, schematic with
       tank_tuning extracted).
