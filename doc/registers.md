# Controller

The controller `pll_controller` (in `rtl/`) starts the PLL from reset, picks the capacitor band, trims the pump current to the measured oscillator gain, closes the loop and then watches lock and the control voltage. It runs on clk125, the reference divided by two in the counter block. Reset (`rst_n`, active low) is asynchronous on assertion and synchronous on release, and every output has a defined value while reset is asserted, before the first clock edge too. Release it only once vdd has settled within 1.14 to 1.26 V (section Start-up and calibration).

## Ports

| Port | Direction | Function |
|---|---|---|
| `clk125`, `rst_n` | in | Clock and reset |
| `addr[2:0]`, `wdata[7:0]`, `we` | in | Register write port, sampled on clk125 |
| `rdata[7:0]` | out | Register read data, one cycle after `addr` |
| `count[12:0]` | in | Counter value, read four cycles after the gate closes |
| `vctrl_high`, `vctrl_low` | in | Monitor flags (vctrl above 0.85 V, below 0.35 V), sampled on clk125 |
| `bias_en` | out | Bias enable, set from the first cycle after reset |
| `reg_en` | out | Oscillator regulator enable, set one cycle after `bias_en` |
| `reg_bypass` | out | Regulator bypass (pass device fully on, amplifier off), loaded from register 4 when a start begins |
| `pfd_hold` | out | Holds the PFD; set during calibration and while any force is set |
| `force_low`, `force_mid`, `force_high` | out | Tie vctrl to the 0.35, 0.60 or 0.85 V tap, never two at once |
| `band[4:0]` | out | Capacitor bank code; a higher code lowers the frequency |
| `pump_code[4:0]` | out | Pump current, (8 + code) × 12.5 µA |
| `ratio_p[3:0]` | out | Divider ratio N - 16; 0 during calibration, so the tap runs at fvco/4 |
| `single_bias` | out | Ties every varactor segment to one bias |
| `count_select` | out | 0 counts the fvco/4 tap, 1 counts the divider output |
| `count_gate`, `count_clear` | out | Counter gate, open for exactly W cycles, and a one-cycle clear before it |
| `locked`, `cal_done`, `cal_fail`, `busy` | out | Status, also in register 3 |

## Start-up and calibration

After reset the controller runs the whole sequence by itself. Times are in clk125 cycles of 8 ns.

| Step | Outputs | Cycles |
|---|---|---|
| Bias, regulator and rail settle | `bias_en` set, `reg_en` one cycle later, PFD held, vctrl at 0.60 V | 750 (`REG_WAIT`) from `reg_en` |
| Search settle | Band 16, divider at 16, tap counted | 125 |
| Five search steps | 32 cycles of settling, then a count over W = 128 | 5 × 166 |
| Trim at 0.35 V | `force_low`, 125 cycles of settling, count over W = `TRIM_WINDOW` | 1154 |
| Trim at 0.85 V | `force_high`, the same | 1154 |
| Trim division | Back to 0.60 V | about 20 |
| Release | 0.60 V held for 125 cycles at the final N, then the forces and the PFD hold drop on one edge | 125 |

The wait counts from the edge on which `reg_en` rises and ends where the search settle begins. It lets the oscillator's rail settle and also covers the bias and the oscillator's start. The loop is released about 33.3 µs after reset, by the count of the table's 4158 cycles and the one before `reg_en`.

Release reset only once vdd has settled within 1.14 to 1.26 V. The regulator's settle time and the cold-start time in the datasheet hold for that start alone: the reg bench runs the settle with vdd applied at once, `en` at once and `reg_en` one controller cycle later. A reset of 10 µs, or a release while vdd still ramps, starts the band search on a rail far from its settled value, because the regulator's timers and reference filter have not yet discharged or charged, and the band and the pump code are then chosen for the wrong rail. Hold reset long enough for them to discharge. No restart or supply ramp has been simulated here, so this guide gives no minimum reset time.

The search is a binary search over `band[4:0]` that starts at band 16 and keeps each trial bit while the count at 0.60 V lies above the target of N × 64, because more bank capacitance lowers the frequency. Of the bands that it counts, it keeps the one nearest the target. Band 0 is never a trial band, so when the search ends there one more step counts it.

The trim counts the tap at 0.35 V and at 0.85 V over `TRIM_WINDOW` cycles and sets

  code = round(`TRIM_K` × N / |count(0.85 V) - count(0.35 V)|) - 8, clamped to 0 to 31.

The sign of the difference is the oscillator gain's sign. It is kept in status bit 4 and chooses the direction of monitor band steps, so the controller works with either sign. Counts are compared modulo 8192, so `TRIM_WINDOW` = 1024 works although the tap count (12288 at N = 24) overflows the 13-bit counter.

Calibration fails, and `cal_fail` is set, when the first search window counts zero, when the kept band counts zero, or when the target count of N × `TRIM_WINDOW` / 2 lies outside the two trim counts. A first count of zero means that the rail or the oscillator has not come up, so the search stops at that window with band 16 on the outputs instead of choosing a band from counts that mean nothing. The PFD then stays held with vctrl at the middle tap, `busy` drops, and nothing else happens until you write the start bit.

## Lock and the control voltage monitor

Once the loop is released the counter counts the divider output over windows of 2048 cycles, 4096 counts at lock. Lock is declared after two windows in a row within ±1 count, which is about 33 µs after release. A window off by more than 4 counts clears `locked` and reruns the search. A loop that has not locked after four windows also reruns the search.

The monitor flags are ignored until lock is declared and for 250 cycles (2 µs) after each band step. A flag must stay set for 125 cycles (1 µs) in a row before the controller acts on it. It then steps the band by one in the closed loop toward the band that brings vctrl back to the middle. With rising gain `vctrl_high` lowers the band code, and with falling gain it raises it. A second flag within 2500 cycles (20 µs) of a step, or a step past band 0 or 31, reruns the search.

## Registers

| Address | Register | Bits | Field | Access | Reset |
|---|---|---|---|---|---|
| 0 | control | 0 | start: writing 1 reruns calibration (or the manual release); reads 0 | write | 0 |
| | | 1 | single_bias | read/write | 0 |
| | | 2 | manual | read/write | 0 |
| | | 7:4 | ratio, N - 16 | read/write | 8 (N = 24) |
| 1 | band | 4:0 | band in use; writable only with manual set | read/write | 16 |
| 2 | pump | 4:0 | pump code in use; writable only with manual set | read/write | 16 |
| 3 | status | 0 | locked | read | 0 |
| | | 1 | cal_done | read | 0 |
| | | 2 | cal_fail | read | 0 |
| | | 3 | busy | read | 1 |
| | | 4 | gain falling (frequency falls as vctrl rises) | read | 0 |
| 4 | supply | 0 | reg_bypass: the regulator's pass device fully on and its amplifier off, taken at the next start | read/write | 0 |

Unused bits read 0, and so do addresses 5 to 7. A new ratio takes effect at the next start, and so does reg_bypass. The `reg_bypass` output is loaded from the register when a calibration or the manual release begins, whether from the start bit or from a rerun, and never changes in lock, because the rail would step by 90 to 140 mV and move the oscillator out of its band. A write in lock therefore changes only the read-back. A start that changes the output waits `REG_WAIT` again before the search or the release, so that the rail settles in its new mode. A value written during the wait after reset, or during such a wait, is taken at the start after it, and a start written during either wait is ignored.

To run the loop at your own codes, write control with manual set, write the band and pump registers, which drive the outputs at once, and then write control again with manual and start set. The controller then skips the search and the trim, holds 0.60 V for 1 µs, releases the loop and declares lock as above, but it neither reruns the search nor steps the band. `cal_done` stays clear in manual mode.

## Parameters

| Parameter | Default | Meaning |
|---|---|---|
| `TRIM_K` | 168 | Trim constant for the window in use; it doubles with `TRIM_WINDOW` |
| `TRIM_WINDOW` | 1024 | Trim count window in clk125 cycles. It is 1024 rather than 512 because the pump's incremental gain near lock moves by more than ±5 % over the lock voltages, and the longer window halves the count error |
| `REG_WAIT` (local) | 750 | Wait from `reg_en`, or from a change of `reg_bypass`, to the search settle, in clk125 cycles. It is the reg bench's settle at the worst corner (4.92 µs at slow) plus 20 %, and must be no less than 250 cycles. The timer's width follows it |

## Testbench

The cocotb testbench `tb/test_controller.py` runs the RTL on Icarus and closes the search, trim and lock loops around the plant in `tb/plant.py`. The plant holds the oscillator as a tuning table, its rail, the gated counter, the monitor comparators, the forced taps settling with a time constant, and the released loop as an averaged pump into the second-order filter. Its file holds the fields below, and the model bench writes the same file from its block simulations.

| Field | Meaning |
|---|---|
| `corner`, `f_ref_hz`, `vdd` | Corner name, reference frequency, supply |
| `vctrl_v`, `bands`, `f_hz` | Tuning table, one row of frequencies a listed band; 1/f² is linear in band between listed bands |
| `pump_gain_share` | Incremental pump gain as a share of (8 + code) × 12.5 µA |
| `r_ohm`, `c1_f`, `c2_f` | Loop filter |
| `force_tau_s` | Time constant of the forced taps |
| `rail_settle_s` | Time from `reg_en` until the oscillator's rail is up, 5 µs when the field is absent, `null` for a rail that never comes up. The oscillator counts nothing until then and stops when `reg_en` drops |

You run one test, several joined by commas, or `all` (every test but `cal_fail` and `rail_fail`) with

    build/venv/bin/python tb/run.py cold_start --plant tests/cases/plant_typ.json --result build/cold.json

The runner exits 1 when a check fails and 2 when the tests cannot run. For `cold_start` the result file holds `lock_us` (from reset release until the oscillator stays within 100 ppm of N × 250 MHz), `flag_us` (until the lock flag), `band`, `code` and `cal_fail`.

| Test | What it checks |
|---|---|
| `cold_start` | Lock from reset, the nearest band, the pump code within 1 of the ideal, 100 ppm within 50 µs |
| `acquisition_flags` | Both flags held through calibration, a flag in the first cycles after release and a 2 µs flag before lock are ignored |
| `monitor` | A 0.5 µs flag is ignored, a 1.5 µs flag steps the band once in the right direction, a second flag 5 µs later reruns the search |
| `drift_follow` | A drift of -1.1 % at 150 ppm/µs is followed by band steps without losing lock |
| `drift_lost` | A drift of -1.8 % with the monitor silent loses lock, reruns the search and relocks in the new band |
| `registers` | Reset values, read-back, manual mode at N = 25, then calibration at N = 25 |
| `reset` | No output bit is x or z in reset before the first clock, with the clock running, after release, and when reset is asserted between edges |
| `supply_register` | Register 4 resets to 0, reads back only bit 0 and leaves the other addresses alone; a bit written after reset stays off `reg_bypass` through the first calibration and lock, is taken by the next start, which waits `REG_WAIT` before its first window, and is cleared the same way |
| `bypass_in_lock` | reg_bypass written in lock changes the read-back but not the output, and lock holds for 40 µs with no rerun |
| `supply_wait` | `reg_en` rises one cycle after `bias_en`, no count window opens within `REG_WAIT` cycles of `reg_en`, and a rail that settles four cycles inside the wait still gives the nearest band and 100 ppm within 50 µs |
| `cal_fail` | A plant with no band at the target, and one whose oscillator does not run, leave the loop open at the middle tap |
| `rail_fail` | On a rail that never comes up the search stops after its first window with `cal_fail`, band 16 and the pump code untouched, and does so again after a start |

Every test also fails on a count window of an unexpected length, two forces at once, a PFD released while forced, a tap count with the divider away from 16, `reg_en` without `bias_en`, a change of `reg_bypass` with the loop closed, or a count window that opens within the rail's settle after such a change.

## Logic bench

`benches/logic.py` (bench `logic`) runs every test on the plants `tests/cases/plant_typ.json`, `plant_slow.json`, `plant_fast.json` and `plant_falling.json`, `cal_fail` on `plant_no_band.json`, and `rail_fail` on `plant_no_rail.json`. It prints `failures` (failed checks over all runs) and `reset_unknowns` (output bits unknown in the reset test, the largest over the runs). It fails when Icarus or cocotb is missing or a test does not run. The plant cases are test inputs built from the oscillator figures of the datasheet with a model of a fixed, a switched and a varactor capacitance, not product figures. `plant_falling.json` mirrors the typical table about 0.60 V for a reversed gain, `plant_no_band.json` scales it by 0.85 so that no band reaches 6.00 GHz, and `plant_no_rail.json` is the typical table on a rail that never comes up. The other plants leave the rail at its 5 µs default.

The figures below come from `signoff sim signoff/pll.toml logic --corner typ` on the RTL of c4b8ca5, the RTL on Icarus against the plant cases with `TRIM_WINDOW` = 1024, `TRIM_K` = 168 and `REG_WAIT` = 750 (54 s of CPU).

| Figure | typ plant | slow plant | fast plant | falling plant |
|---|---|---|---|---|
| Checks failed | 0 | 0 | 0 | 0 |
| Reset release to 100 ppm | 33.94 µs | 33.92 µs | 33.95 µs | 33.94 µs |
| Reset release to the lock flag | 65.99 µs | 65.99 µs | 65.99 µs | 65.99 µs |
| Band, pump code | 18, 19 | 20, 18 | 13, 19 | 18, 19 |

The `cal_fail` run on `plant_no_band.json` passes its 10 checks and the `rail_fail` run on `plant_no_rail.json` its 13, and the bench prints `failures = 0` and `reset_unknowns = 0`. Note that the lock flag comes later than the cold-start limit of 50 µs, because it needs two full windows after release. The cold-start figure is therefore the time to 100 ppm.

The planted fault `fault_search` reverses the search's keep decision. On a patched copy of the tree, `python3 benches/logic.py` prints `failures = 119`.

The RTL synthesises with Yosys (`read_slang rtl/*.sv; synth -top pll_controller`) to 1570 generic cells, 274 of them flip-flops.
