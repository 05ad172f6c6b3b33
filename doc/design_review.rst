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
     - Still to come: the controller and ``vctrl_monitor`` are not built; the rule stands in their
       pending entries.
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
     - Row ``gain_ratio`` at every corner. The slow and -40 °C crossing was run once outside CI
       (five bands), and is not a row yet.
   * - 14
     - The benches set the divider only to 16 and 25, so a swapped programming bit or a modulus path
       too slow at some ratio would pass every row, and the CML and TSPC cells were never run at the
       search's top frequency.
     - serious
     - The divider bench drives the whole divider at each corner's highest search frequency (7.0 GHz
       at typ and fast, 6.6 GHz at slow) and counts input cycles in every output cycle for every
       ratio from 16 to 31.
     - Project row ``divider_ratios`` (divider bench) at every corner.
   * - 15
     - Six points 0.1 V apart give five secant gains centred at 0.40 to 0.80 V. A gain of 160 MHz/V
       that falls to 90 MHz/V at 0.85 V reads 1.28 from secants, while the true ratio is 1.78.
     - serious
     - The osc bench measures the local gain at every control voltage from 0.35 to 0.85 V from two
       points 10 mV either side of it, and takes the ratio of those.
     - Rows ``gain_ratio`` and ``gain_ratio_single_bias`` (osc bench); the test
       ``test_gain_ratio_sees_a_collapse_at_the_window_end`` carries the case's numbers.
