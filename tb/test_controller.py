"""Controller tests around the plant"""

import json
import math
import os
import sys
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer

sys.path.insert(0, str(Path(__file__).resolve().parent))
from plant import CLOCK_PERIOD, Plant, load, settle_time  # noqa: E402

OUTPUTS = ["bias_en", "reg_en", "reg_bypass", "pfd_hold", "force_low", "force_mid", "force_high",
           "band", "pump_code", "ratio_p", "single_bias", "count_select", "count_gate", "count_clear",
           "locked", "cal_done", "cal_fail", "busy", "rdata"]
PLANT_OUTPUTS = ["bias_en", "reg_en", "reg_bypass", "pfd_hold", "force_low", "force_mid", "force_high",
                 "band", "pump_code", "ratio_p", "count_select", "count_gate", "count_clear"]
RESET_VALUES = {"bias_en": 0, "reg_en": 0, "reg_bypass": 0, "pfd_hold": 1, "force_low": 0,
                "force_mid": 1, "force_high": 0, "count_gate": 0, "count_clear": 0, "locked": 0,
                "cal_done": 0, "cal_fail": 0}
LOCK_PPM = 100e-6
COLD_START_LIMIT_US = 50.0
SEARCH_WINDOW = 128
US = 1e-6


def parameter(dut, name):
    """Read a module parameter of the RTL under test, or of the RTL that a netlist came from."""
    given = os.environ.get(f"NETLIST_{name}")
    if given is not None:
        return int(given)
    try:
        return int(getattr(dut, name).value)
    except (AttributeError, TypeError, ValueError) as error:
        raise RuntimeError(f"cannot read parameter {name} of the RTL") from error


class Bench:
    """Clock, reset and plant loop with a log of failed checks."""

    def __init__(self, dut, name, plant_path=None):
        self.dut = dut
        self.name = name
        self.plant_path = plant_path or os.environ["PLANT_FILE"]
        self.plant = Plant(load(self.plant_path))
        self.failures = []
        self.passes = 0
        self.result = {}
        self.out = {}
        self.history = {"time": [], "fvco": [], "released": []}
        self.events = []
        self.unknown = set()
        self.reset_time = None
        self.trim_k = parameter(dut, "TRIM_K")
        self.trim_window = parameter(dut, "TRIM_WINDOW")
        self.ratio = 24

    def log(self, text):
        self.dut._log.info(f"{self.name}: {text}")

    def rises(self, name):
        """Times from reset release at which a one-bit output went from 0 to 1."""
        return [time for time, event, old, new in self.events if event == name and not old and new]

    @staticmethod
    def cycles(duration_us):
        return round(duration_us * US / CLOCK_PERIOD)

    def check(self, condition, text):
        if condition:
            self.passes += 1
            self.log(f"pass  {text}")
        else:
            self.failures.append(text)
            self.dut._log.error(f"{self.name}: FAIL  {text}")
        return condition

    @property
    def now_us(self):
        return self.plant.time / US

    def since_reset_us(self):
        return (self.plant.time - self.reset_time) / US

    def read(self, name):
        value = getattr(self.dut, name).value
        return int(value) if value.is_resolvable else None

    def drive_idle(self):
        dut = self.dut
        dut.addr.value = 0
        dut.wdata.value = 0
        dut.we.value = 0
        dut.count.value = 0
        dut.vctrl_high.value = 0
        dut.vctrl_low.value = 0

    async def start(self):
        """Reset with the clock running, then close the plant loop."""
        self.drive_idle()
        self.dut.rst_n.value = 0
        Clock(self.dut.clk125, CLOCK_PERIOD * 1e9, unit="ns").start()
        for _ in range(4):
            await RisingEdge(self.dut.clk125)
        await FallingEdge(self.dut.clk125)
        self.dut.rst_n.value = 1
        self.reset_time = self.plant.time
        cocotb.start_soon(self.run_plant())

    async def run_plant(self):
        previous = {}
        while True:
            await FallingEdge(self.dut.clk125)
            out = {}
            for name in PLANT_OUTPUTS + ["locked", "busy", "cal_done", "cal_fail"]:
                value = self.read(name)
                if value is None:
                    if name not in self.unknown:
                        self.unknown.add(name)
                        self.failures.append(f"{name} unknown at {self.now_us:.3f} us")
                    value = 0
                out[name] = value
            self.out = out
            for name in ["band", "locked", "busy", "cal_fail", "pfd_hold", "bias_en", "reg_en",
                         "reg_bypass", "count_gate"]:
                if name in previous and previous[name] != out[name]:
                    self.events.append((self.since_reset_us(), name, previous[name], out[name]))
            previous = out

            inputs = self.plant.step(out)
            self.dut.count.value = inputs["count"]
            self.dut.vctrl_high.value = inputs["vctrl_high"]
            self.dut.vctrl_low.value = inputs["vctrl_low"]
            self.history["time"].append(self.since_reset_us())
            self.history["fvco"].append(self.plant.fvco)
            self.history["released"].append(not out["pfd_hold"])

    async def wait_us(self, duration):
        end = self.plant.time + duration * US
        while self.plant.time < end:
            await FallingEdge(self.dut.clk125)

    async def wait_for(self, condition, timeout_us):
        """Wait until condition() holds, return False on time-out."""
        end = self.plant.time + timeout_us * US
        while not (self.out and condition()):
            if self.plant.time >= end:
                return False
            await FallingEdge(self.dut.clk125)
        return True

    async def write(self, address, data):
        await FallingEdge(self.dut.clk125)
        self.dut.addr.value = address
        self.dut.wdata.value = data
        self.dut.we.value = 1
        await FallingEdge(self.dut.clk125)
        self.dut.we.value = 0

    async def read_register(self, address):
        await FallingEdge(self.dut.clk125)
        self.dut.addr.value = address
        await FallingEdge(self.dut.clk125)
        await FallingEdge(self.dut.clk125)
        return self.read("rdata")

    # Expected results from the plant
    def target(self, ratio=None):
        return (ratio or self.ratio) * self.plant.f_ref

    def expected_bands(self, ratio=None):
        """Bands whose count at 0.60 V lies within one count of the nearest."""
        ratio = ratio or self.ratio
        target = ratio * SEARCH_WINDOW / 2
        errors = []
        for band in range(32):
            frequency = self.plant.tuning.frequency(band, 0.60) * self.plant.drift_factor(self.plant.time)
            errors.append(abs(frequency / 4 * SEARCH_WINDOW * CLOCK_PERIOD - target))
        best = min(errors)
        return [band for band, error in enumerate(errors) if error <= best + 1.0]

    def expected_code(self, band, ratio=None):
        ratio = ratio or self.ratio
        tuning, factor = self.plant.tuning, self.plant.drift_factor(self.plant.time)
        delta = (tuning.frequency(band, 0.85) - tuning.frequency(band, 0.35)) * factor
        delta_count = abs(delta) / 4 * self.trim_window * CLOCK_PERIOD
        return min(max(self.trim_k * ratio / delta_count - 8, 0), 31)

    def lock_times(self, ratio=None):
        """Time to within 100 ppm for good, and time to the lock flag, from reset release."""
        settled = settle_time(self.history["time"], self.history["fvco"],
                              self.target(ratio), LOCK_PPM)
        flags = [time for time, name, _, new in self.events if name == "locked" and new == 1]
        return settled, (flags[0] if flags else None)

    def check_protocol(self):
        widths = sorted(set(self.plant.gate_widths))
        allowed = {SEARCH_WINDOW, self.trim_window, 2048}
        self.check(set(widths) <= allowed, f"count gate widths {widths} within {sorted(allowed)}")
        self.check(not self.plant.violations,
                   "plant protocol kept" + (f" ({self.plant.violations[0]})" if self.plant.violations else ""))
        if self.unknown:
            self.log(f"outputs unknown while running: {' '.join(sorted(self.unknown))}")

    def check_lock(self, ratio=None, deadline_us=None):
        settled, flag = self.lock_times(ratio)
        self.check(settled is not None, f"frequency within 100 ppm at the end ({self.plant.fvco / 1e9:.6f} GHz)")
        self.check(flag is not None, "lock flag set")
        if deadline_us is not None and settled is not None:
            self.check(settled <= deadline_us, f"within 100 ppm {settled:.2f} us after reset, limit {deadline_us} us")
        return settled, flag

    def finish(self):
        self.check_protocol()
        self.result.update({
            "plant": str(self.plant_path),
            "failures": len(self.failures),
            "passes": self.passes,
            "failed_checks": self.failures[:20],
        })
        path = os.environ.get("RESULT_FILE")
        if path:
            path = Path(path)
            data = json.loads(path.read_text()) if path.exists() else {"tests": {}}
            data["tests"][self.name] = self.result
            path.write_text(json.dumps(data, indent=1))
        self.log(f"{self.passes} checks passed, {len(self.failures)} failed")
        assert not self.failures, f"{len(self.failures)} failed checks, first: {self.failures[0]}"


async def cold_lock(bench, timeout_us=100.0):
    await bench.start()
    bench.log("waiting for lock from reset")
    flagged = await bench.wait_for(lambda: bench.out["locked"] or bench.out["cal_fail"], timeout_us)
    bench.check(flagged and not bench.out["cal_fail"], f"locked without cal_fail by {bench.since_reset_us():.1f} us")
    return flagged and not bench.out["cal_fail"]


@cocotb.test()
async def cold_start(dut):
    bench = Bench(dut, "cold_start")
    locked = await cold_lock(bench)
    await bench.wait_us(4.0)

    # Judge the search, trim and lock
    band, code = bench.out["band"], bench.out["pump_code"]
    bands = bench.expected_bands()
    expected = bench.expected_code(band)
    bench.log(f"band {band} (nearest {bands}), pump code {code} (ideal {expected:.2f} "
              f"for TRIM_K {bench.trim_k}, TRIM_WINDOW {bench.trim_window})")
    bench.check(band in bands, f"band {band} is the nearest at 0.60 V {bands}")
    bench.check(abs(code - expected) <= 1.0, f"pump code {code} within 1 of {expected:.2f}")
    settled, flag = bench.check_lock(deadline_us=COLD_START_LIMIT_US)
    bench.check(bench.out["cal_done"] == 1 and bench.out["busy"] == 0, "cal_done set and busy clear")
    bench.check(bench.read("ratio_p") == bench.ratio - 16, f"ratio_p {bench.read('ratio_p')} for N = {bench.ratio}")
    bench.result.update({
        "lock_us": round(settled, 3) if settled is not None else None,
        "flag_us": round(flag, 3) if flag is not None else None, "band": band, "code": code,
        "cal_fail": bench.out["cal_fail"], "locked": int(bool(locked)),
        "expected_bands": bands, "expected_code": round(expected, 3),
    })
    bench.log(f"within 100 ppm at {settled:.2f} us, lock flag at {flag:.2f} us" if settled and flag
              else f"within 100 ppm at {settled} us, lock flag at {flag} us")
    bench.finish()


@cocotb.test()
async def acquisition_flags(dut):
    bench = Bench(dut, "acquisition_flags")
    await bench.start()

    # Hold both flags through the search and trim
    bench.plant.monitor_override = (1, 1)
    released = await bench.wait_for(lambda: bench.out["pfd_hold"] == 0, 60.0)
    bench.check(released, f"loop released at {bench.since_reset_us():.2f} us")
    release = bench.since_reset_us()
    band = bench.out["band"]

    # Flag the first cycles after release, then a long flag before lock
    bench.plant.monitor_override = (1, 0)
    await bench.wait_us(0.03)
    bench.plant.monitor_override = None
    await bench.wait_us(3.0)
    bench.check(not bench.out["locked"], "lock not yet declared 3 us after release")
    bench.log("vctrl_high for 2 us before lock")
    bench.plant.monitor_override = (1, 0)
    await bench.wait_us(2.0)
    bench.plant.monitor_override = None

    flagged = await bench.wait_for(lambda: bench.out["locked"] or bench.out["busy"], 60.0)
    bench.check(flagged and bench.out["locked"] == 1, "locked after the flags")
    reruns = [event for event in bench.events
              if event[1] == "busy" and event[3] == 1 and event[0] > release]
    bench.check(not reruns, "no rerun of the search")
    bench.check(bench.out["band"] == band, f"band {bench.out['band']} kept at {band}")
    await bench.wait_us(2.0)
    bench.check_lock()
    bench.finish()


@cocotb.test()
async def monitor(dut):
    bench = Bench(dut, "monitor")
    if not await cold_lock(bench):
        bench.finish()
    bench.plant.monitor_override = (0, 0)
    await bench.wait_us(2.0)
    band = bench.out["band"]

    # Ignore a short flag
    bench.log("vctrl_high for 0.5 us")
    bench.plant.monitor_override = (1, 0)
    await bench.wait_us(0.5)
    bench.plant.monitor_override = (0, 0)
    await bench.wait_us(2.0)
    bench.check(bench.out["band"] == band, f"band kept at {band} after a 0.5 us flag")

    # Step once toward the middle on a lasting flag
    rising = bench.plant.tuning.rising
    expected = band - 1 if rising else band + 1
    bench.log(f"vctrl_high for 1.5 us, gain {'rising' if rising else 'falling'}")
    bench.plant.monitor_override = (1, 0)
    stepped = await bench.wait_for(lambda: bench.out["band"] != band, 1.5)
    bench.check(stepped, "band stepped on a flag of 1 us")
    bench.check(bench.out["band"] == expected, f"band stepped from {band} to {bench.out['band']}, expected {expected}")
    await bench.wait_us(0.5)
    bench.plant.monitor_override = (0, 0)
    await bench.wait_us(4.0)
    bench.check(bench.out["locked"] == 1 and bench.out["busy"] == 0, "still locked after the band step")
    bench.check(bench.out["band"] == expected, "no further step within the ignore time")

    # Rerun the search on a second flag within 20 us
    bench.log("vctrl_low for 1.5 us, 5 us after the step")
    bench.plant.monitor_override = (0, 1)
    rerun = await bench.wait_for(lambda: bench.out["busy"] == 1, 1.5)
    bench.check(rerun, "second flag within 20 us reruns the search")
    bench.plant.monitor_override = None
    relocked = await bench.wait_for(lambda: bench.out["locked"] == 1, 60.0)
    bench.check(relocked, "locked again after the rerun")
    bench.check(bench.out["band"] in bench.expected_bands(), f"band {bench.out['band']} back to the nearest")
    await bench.wait_us(2.0)
    bench.check_lock()
    bench.finish()


@cocotb.test()
async def drift_follow(dut):
    bench = Bench(dut, "drift_follow")
    if not await cold_lock(bench):
        bench.finish()
    band = bench.out["band"]

    # Slow the oscillator by 1.1 % at 150 ppm/us
    rate, total = -150e-6 / US, -0.011
    bench.plant.set_drift(bench.plant.time, rate, total / rate)
    bench.log(f"drift of {total * 100:.1f} % over {total / rate / US:.0f} us from band {band}")
    start = bench.since_reset_us()
    await bench.wait_us(total / rate / US + 8.0)

    steps = [(time, old, new) for time, name, old, new in bench.events if name == "band" and time > start]
    bench.log(f"band steps {[(round(t, 2), old, new) for t, old, new in steps]}")
    bench.check(len(steps) >= 1, "band stepped during the drift")
    bench.check(all(new == old - 1 for _, old, new in steps), "every step one band toward higher frequency")
    gaps = [later[0] - earlier[0] for earlier, later in zip(steps, steps[1:])]
    bench.check(all(gap > 20.0 for gap in gaps), f"steps more than 20 us apart {gaps}")
    lost = [event for event in bench.events if event[1] == "locked" and event[3] == 0 and event[0] > start]
    bench.check(not lost, "lock held through the drift")
    bench.check(0.35 <= bench.plant.vctrl <= 0.85, f"vctrl {bench.plant.vctrl:.3f} V back in the window")
    bench.check_lock()
    bench.finish()


@cocotb.test()
async def drift_lost(dut):
    bench = Bench(dut, "drift_lost")
    if not await cold_lock(bench):
        bench.finish()
    band = bench.out["band"]

    # Drift with the monitor silent until the lock is lost
    bench.plant.monitor_override = (0, 0)
    rate, total = -400e-6 / US, -0.018
    bench.plant.set_drift(bench.plant.time, rate, total / rate)
    bench.log(f"drift of {total * 100:.1f} % over {total / rate / US:.0f} us, monitor silent")
    start = bench.since_reset_us()
    lost = await bench.wait_for(lambda: bench.out["locked"] == 0, total / rate / US + 40.0)
    bench.check(lost, f"lock lost at {bench.since_reset_us():.1f} us")
    bench.plant.hold_drift()
    rerun = await bench.wait_for(lambda: bench.out["busy"] == 1, 1.0)
    bench.check(rerun, "lost lock reruns the search")
    bench.plant.monitor_override = None
    relocked = await bench.wait_for(lambda: bench.out["locked"] == 1, 100.0)
    bench.check(relocked, f"relocked at {bench.since_reset_us():.1f} us")
    await bench.wait_us(2.0)
    new_band = bench.out["band"]
    bench.check(new_band < band, f"band {new_band} below {band} after the frequency fell")
    bench.check(new_band in bench.expected_bands(), f"band {new_band} is the nearest {bench.expected_bands()}")
    bench.check_lock()
    bench.result["drift_start_us"] = start
    bench.finish()


@cocotb.test()
async def cal_fail(dut):
    bench = Bench(dut, "cal_fail")
    await bench.start()
    ended = await bench.wait_for(lambda: bench.out["cal_fail"] or bench.out["locked"], 60.0)
    bench.check(ended and bench.out["cal_fail"] == 1, f"cal_fail set at {bench.since_reset_us():.1f} us")

    # Check that the loop stays open at the middle tap
    await bench.wait_us(10.0)
    out = bench.out
    bench.check(out["force_mid"] == 1 and out["force_low"] == 0 and out["force_high"] == 0,
                "vctrl held at the middle tap")
    bench.check(out["pfd_hold"] == 1, "PFD held")
    bench.check(out["locked"] == 0 and out["cal_done"] == 0 and out["busy"] == 0,
                "locked, cal_done and busy clear")
    status = await bench.read_register(3)
    bench.check(status is not None and status & 0x0F == 0x04, f"status reads {status:#04x}, cal_fail alone")

    # Stop the oscillator so that every count is zero
    bench.log("oscillator stopped, search rerun")
    bench.plant.oscillator_dead = True
    await bench.write(0, 0x81)
    rerun = await bench.wait_for(lambda: bench.out["busy"] == 1, 1.0)
    bench.check(rerun and bench.out["cal_fail"] == 0, "start clears cal_fail and reruns the search")
    ended = await bench.wait_for(lambda: bench.out["busy"] == 0, 60.0)
    bench.check(ended and bench.out["cal_fail"] == 1, f"cal_fail set again with no count at {bench.since_reset_us():.1f} us")
    bench.check(bench.out["force_mid"] == 1 and bench.out["pfd_hold"] == 1, "loop still open at the middle tap")
    bench.result["cal_fail"] = bench.out["cal_fail"]
    bench.finish()


@cocotb.test()
async def registers(dut):
    bench = Bench(dut, "registers")
    await bench.start()

    # Read the reset values
    values = [await bench.read_register(address) for address in range(4)]
    bench.log(f"reset values {[hex(v) if v is not None else None for v in values]}")
    bench.check(values[0] == 0x80, "control resets to N = 24")
    bench.check(values[1] == 16 and values[2] == 16, "band and pump reset to 16")
    bench.check(values[3] is not None and values[3] & 0x0F == 0x08, "status reads busy")

    # Set single bias and try a band write
    await bench.write(0, 0x82)
    bench.check(await bench.read_register(0) == 0x82 and bench.read("single_bias") == 1, "single_bias set and read back")
    await bench.write(0, 0x80)
    await bench.write(1, 3)
    bench.check(await bench.read_register(1) != 3, "band write ignored outside manual mode")

    # Release by hand at N = 25
    bands = bench.expected_bands(25)
    manual_band = bands[0]
    await bench.write(0, 0x94)
    await bench.write(1, manual_band)
    await bench.write(2, 16)
    bench.check(await bench.read_register(1) == manual_band, f"manual band {manual_band} read back")
    bench.check(await bench.read_register(2) == 16, "manual pump code read back")
    bench.check(bench.read("band") == manual_band and bench.read("pump_code") == 16, "manual codes on the outputs")
    bench.log(f"manual start at N = 25, band {manual_band}")
    await bench.write(0, 0x95)
    bench.history = {"time": [], "fvco": [], "released": []}
    bench.events.clear()
    locked = await bench.wait_for(lambda: bench.out["locked"] == 1, 60.0)
    bench.check(locked, "manual loop locked")
    await bench.wait_us(2.0)
    bench.check(bench.read("ratio_p") == 9, "ratio_p 9 for N = 25")
    bench.check(bench.out["cal_done"] == 0, "cal_done clear in manual mode")
    bench.check_lock(ratio=25)

    # Calibrate at N = 25
    bench.log("automatic start at N = 25")
    bench.ratio = 25
    await bench.write(0, 0x91)
    bench.history = {"time": [], "fvco": [], "released": []}
    bench.events.clear()
    busy = await bench.wait_for(lambda: bench.out["busy"] == 1, 1.0)
    bench.check(busy, "start reruns the calibration")
    locked = await bench.wait_for(lambda: bench.out["locked"] == 1, 80.0)
    bench.check(locked, "calibrated loop locked at N = 25")
    await bench.wait_us(2.0)
    bench.check(bench.out["band"] in bands, f"band {bench.out['band']} nearest for N = 25 {bands}")
    status = await bench.read_register(3)
    bench.check(status is not None and status & 0x0F == 0x03, f"status reads {status:#04x}, locked and cal_done")
    bench.check_lock(ratio=25)
    bench.finish()


def hex_text(value):
    return "unknown" if value is None else f"{value:#04x}"


@cocotb.test()
async def supply_register(dut):
    bench = Bench(dut, "supply_register")
    reg_wait = parameter(dut, "REG_WAIT")
    await bench.start()

    # Read the reset value, then write every bit
    value = await bench.read_register(4)
    bench.check(value == 0, f"supply reads {hex_text(value)} after reset, expected 0")
    await bench.write(4, 0xFF)
    value = await bench.read_register(4)
    bench.check(value == 0x01, f"supply reads {hex_text(value)} after writing 0xff, reg_bypass alone")
    values = [await bench.read_register(address) for address in range(8)]
    bench.log(f"addresses 0 to 7 read {[hex_text(value) for value in values]}")
    bench.check(values[:3] == [0x80, 16, 16], "control, band and pump keep their reset values")
    bench.check(values[5:] == [0, 0, 0], "addresses 5 to 7 read 0")
    bench.check(bench.read("reg_bypass") == 0, "reg_bypass output clear after the write")

    # Calibrate from reset with the bit written but not taken
    locked = await bench.wait_for(lambda: bench.out["locked"] or bench.out["cal_fail"], 100.0)
    bench.check(locked and bench.out["locked"] == 1, f"locked at {bench.since_reset_us():.1f} us")
    bench.check(not bench.rises("reg_bypass") and bench.out["reg_bypass"] == 0,
                "reg_bypass output clear through the first calibration and lock")

    # Start again, which takes the bit and waits for the rail
    bench.log("start with reg_bypass written")
    bench.events.clear()
    await bench.write(0, 0x81)
    taken = await bench.wait_for(lambda: bench.out["reg_bypass"] == 1, 0.1)
    bench.check(taken, "reg_bypass output set at the next start")
    relocked = await bench.wait_for(lambda: bench.out["locked"] == 1 or bench.out["cal_fail"] == 1, 100.0)
    bench.check(relocked and bench.out["locked"] == 1,
                f"locked again with reg_bypass set at {bench.since_reset_us():.1f} us")
    changes = bench.rises("reg_bypass")
    gates = [time for time in bench.rises("count_gate") if changes and time > changes[0]]
    first = bench.cycles(gates[0] - changes[0]) if gates else None
    bench.check(first is not None and first >= reg_wait,
                f"first count window {first} cycles after the reg_bypass change, REG_WAIT {reg_wait}")
    value = await bench.read_register(4)
    bench.check(value == 0x01, f"supply reads {hex_text(value)} in lock")

    # Clear the bit, which reaches the output at the next start
    await bench.write(4, 0x00)
    await bench.wait_us(1.0)
    bench.check(bench.out["reg_bypass"] == 1 and bench.out["locked"] == 1,
                "reg_bypass output held and lock kept after clearing the bit")
    await bench.write(0, 0x81)
    cleared = await bench.wait_for(lambda: bench.out["reg_bypass"] == 0, 0.1)
    bench.check(cleared, "reg_bypass output clear at the next start")
    relocked = await bench.wait_for(lambda: bench.out["locked"] == 1 or bench.out["cal_fail"] == 1, 100.0)
    bench.check(relocked and bench.out["locked"] == 1,
                f"locked again with reg_bypass clear at {bench.since_reset_us():.1f} us")
    await bench.wait_us(2.0)
    bench.check_lock()
    bench.finish()


@cocotb.test()
async def bypass_in_lock(dut):
    bench = Bench(dut, "bypass_in_lock")
    if not await cold_lock(bench):
        bench.finish()
    await bench.wait_us(2.0)

    # Write reg_bypass in lock and watch two lock windows
    bench.log("reg_bypass written in lock")
    start = bench.since_reset_us()
    await bench.write(4, 0x01)
    await bench.wait_us(40.0)
    value = await bench.read_register(4)
    bench.check(value == 0x01, f"supply reads {hex_text(value)} after the write")
    later = [event for event in bench.events if event[0] > start]
    bench.check(bench.out["reg_bypass"] == 0 and not [event for event in later if event[1] == "reg_bypass"],
                "reg_bypass output unchanged in lock")
    reruns = [event for event in later if event[1] in ("locked", "busy", "pfd_hold")]
    bench.check(not reruns, "lock held with no rerun" + (f" ({reruns[0]})" if reruns else ""))
    bench.check_lock()
    bench.finish()


@cocotb.test()
async def supply_wait(dut):
    bench = Bench(dut, "supply_wait")
    reg_wait = parameter(dut, "REG_WAIT")

    # Let the rail settle four cycles inside the wait
    bench.plant.rail_settle = (reg_wait - 4) * CLOCK_PERIOD
    bench.log(f"REG_WAIT {reg_wait} cycles, rail settled {bench.plant.rail_settle / US:.3f} us after reg_en")
    await cold_lock(bench)

    # Check the enable order and the wait
    bias, regulator, gates = bench.rises("bias_en"), bench.rises("reg_en"), bench.rises("count_gate")
    bench.check(len(bias) == 1 and len(regulator) == 1, "bias_en and reg_en rise once")
    gap = bench.cycles(regulator[0] - bias[0]) if bias and regulator else None
    bench.check(gap == 1, f"reg_en {gap} cycle after bias_en")
    first = bench.cycles(gates[0] - regulator[0]) if regulator and gates else None
    bench.check(first is not None and first >= reg_wait,
                f"first count window {first} cycles after reg_en, REG_WAIT {reg_wait}")

    # Judge the calibration on the late rail
    await bench.wait_us(4.0)
    band = bench.out["band"]
    bands = bench.expected_bands()
    bench.check(band in bands, f"band {band} is the nearest at 0.60 V {bands}")
    settled, flag = bench.check_lock(deadline_us=COLD_START_LIMIT_US)
    bench.result.update({"first_window_cycles": first,
                         "lock_us": round(settled, 3) if settled is not None else None})
    bench.finish()


@cocotb.test()
async def rail_fail(dut):
    bench = Bench(dut, "rail_fail")
    bench.check(bench.plant.rail_settle is None, "the plant's rail never comes up")
    await bench.start()
    ended = await bench.wait_for(lambda: bench.out["cal_fail"] or bench.out["locked"], 60.0)
    bench.check(ended and bench.out["cal_fail"] == 1, f"cal_fail set at {bench.since_reset_us():.1f} us")

    # Check that the search stopped at its first window
    gates = bench.rises("count_gate")
    bench.check(len(gates) == 1, f"{len(gates)} count windows, one expected")
    steps = [event for event in bench.events if event[1] == "band"]
    bench.check(not steps and bench.out["band"] == 16, f"no band chosen, band {bench.out['band']}")
    await bench.wait_us(10.0)
    out = bench.out
    bench.check(out["force_mid"] == 1 and out["force_low"] == 0 and out["force_high"] == 0
                and out["pfd_hold"] == 1, "loop open at the middle tap")
    bench.check(out["locked"] == 0 and out["cal_done"] == 0 and out["busy"] == 0,
                "locked, cal_done and busy clear")
    bench.check(out["pump_code"] == 16, f"pump code {out['pump_code']} left at 16")
    status = await bench.read_register(3)
    bench.check(status is not None and status & 0x0F == 0x04,
                f"status reads {hex_text(status)}, cal_fail alone")

    # Start again with the rail still down
    bench.log("start with the rail still down")
    bench.events.clear()
    await bench.write(0, 0x81)
    rerun = await bench.wait_for(lambda: bench.out["busy"] == 1, 1.0)
    bench.check(rerun and bench.out["cal_fail"] == 0, "start clears cal_fail and reruns the search")
    ended = await bench.wait_for(lambda: bench.out["busy"] == 0, 60.0)
    bench.check(ended and bench.out["cal_fail"] == 1, f"cal_fail set again at {bench.since_reset_us():.1f} us")
    bench.check(len(bench.rises("count_gate")) == 1 and bench.out["band"] == 16, "again one window and band 16")
    bench.result["cal_fail"] = bench.out["cal_fail"]
    bench.finish()


def unknown_bits(dut):
    """Names of output bits that are x or z."""
    found = []
    for name in OUTPUTS:
        text = str(getattr(dut, name).value)
        width = len(text)
        for index, char in enumerate(text):
            if char not in "01":
                found.append(f"{name}[{width - 1 - index}]" if width > 1 else name)
    return found


@cocotb.test()
async def reset(dut):
    bench = Bench(dut, "reset")
    unknown = set()

    def look(moment):
        bits = unknown_bits(dut)
        unknown.update(bits)
        bench.check(not bits, f"no unknown output {moment}" + (f": {bits[:6]}" if bits else ""))
        for name, value in RESET_VALUES.items():
            if moment != "after release":
                bench.check(bench.read(name) == value, f"{name} = {value} {moment}")

    # Assert reset before any clock edge
    bench.drive_idle()
    dut.rst_n.value = 0
    await Timer(1, unit="ns")
    look("before the first clock")

    clock = Clock(dut.clk125, CLOCK_PERIOD * 1e9, unit="ns")
    clock.start()
    for _ in range(3):
        await RisingEdge(dut.clk125)
    await FallingEdge(dut.clk125)
    look("with the clock running")

    dut.rst_n.value = 1
    for _ in range(5):
        await FallingEdge(dut.clk125)
    look("after release")

    # Assert reset again between clock edges
    for _ in range(400):
        await FallingEdge(dut.clk125)
    await Timer(1, unit="ns")
    dut.rst_n.value = 0
    await Timer(1, unit="ns")
    look("asserted between edges")
    clock.stop()

    bench.result["reset_unknowns"] = len(unknown)
    bench.result["unknown_bits"] = sorted(unknown)
    bench.log(f"{len(unknown)} unknown output bits")
    bench.finish()
