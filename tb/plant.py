"""Plant around the controller"""

import bisect
import json
import math
from pathlib import Path

CLOCK_PERIOD = 8e-9
COUNTER_MODULUS = 1 << 13
TAPS = {"force_low": 0.35, "force_mid": 0.60, "force_high": 0.85}
MONITOR_LOW = 0.35
MONITOR_HIGH = 0.85
PUMP_UNIT = 12.5e-6
COUNT_LAG = 2
START_DELAY = 1e-6
RAIL_SETTLE = 5e-6
SUBSTEPS = 16
RELEASE_PHASE = 0.5

FIELDS = {
    "corner": str, "f_ref_hz": float, "vdd": float, "vctrl_v": list, "bands": list,
    "f_hz": list, "pump_gain_share": float, "r_ohm": float, "c1_f": float,
    "c2_f": float, "force_tau_s": float,
}


def interpolate(x, points, values):
    """Piecewise-linear interpolation, held at the end points."""
    if x <= points[0]:
        return values[0]
    if x >= points[-1]:
        return values[-1]
    index = bisect.bisect_right(points, x) - 1
    share = (x - points[index]) / (points[index + 1] - points[index])
    return values[index] + share * (values[index + 1] - values[index])


def check(params):
    """Reject a plant description that is incomplete or inconsistent."""
    for name, kind in FIELDS.items():
        if name not in params:
            raise ValueError(f"plant: missing field {name}")
        value = params[name]
        if kind is float:
            if isinstance(value, bool) or not isinstance(value, (int, float)) \
                    or not math.isfinite(value) or value <= 0:
                raise ValueError(f"plant: {name} must be a positive number, not {value!r}")
        elif not isinstance(value, kind):
            raise ValueError(f"plant: {name} must be a {kind.__name__}")

    # Check the rail settle, which is optional and null for a rail that never comes up
    settle = params.get("rail_settle_s", RAIL_SETTLE)
    if settle is not None and (isinstance(settle, bool) or not isinstance(settle, (int, float))
                               or not math.isfinite(settle) or settle <= 0):
        raise ValueError(f"plant: rail_settle_s must be a positive number or null, not {settle!r}")

    # Check the tuning table
    vctrl, bands, table = params["vctrl_v"], params["bands"], params["f_hz"]
    if len(vctrl) < 2 or any(b <= a for a, b in zip(vctrl, vctrl[1:])):
        raise ValueError("plant: vctrl_v must rise and hold at least two points")
    if len(bands) < 2 or any(b <= a for a, b in zip(bands, bands[1:])):
        raise ValueError("plant: bands must rise and hold at least two bands")
    if any(not isinstance(b, int) or isinstance(b, bool) or not 0 <= b <= 31 for b in bands):
        raise ValueError("plant: bands must be codes from 0 to 31")
    if len(table) != len(bands):
        raise ValueError(f"plant: f_hz has {len(table)} rows for {len(bands)} bands")
    for row in table:
        if len(row) != len(vctrl):
            raise ValueError(f"plant: a row of f_hz has {len(row)} points for {len(vctrl)} voltages")
        if any(isinstance(f, bool) or not isinstance(f, (int, float)) or not f > 0 for f in row):
            raise ValueError("plant: every frequency must be a positive number")
    return params


def load(path):
    """Read and check a plant file."""
    try:
        params = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise ValueError(f"plant: cannot read {path}: {error}") from error
    if not isinstance(params, dict):
        raise ValueError(f"plant: {path} does not hold an object")
    return check(params)


class Tuning:
    """Oscillator frequency against band and control voltage."""

    def __init__(self, params):
        self.vctrl = [float(v) for v in params["vctrl_v"]]
        self.bands = [int(b) for b in params["bands"]]
        self.table = [[float(f) for f in row] for row in params["f_hz"]]
        middle = self.curve(16)
        self.rising = interpolate(0.85, self.vctrl, middle) > interpolate(0.35, self.vctrl, middle)

    def curve(self, band):
        """Frequencies at the table's voltages, with 1/f^2 linear in band."""
        band = min(max(band, self.bands[0]), self.bands[-1])
        index = min(bisect.bisect_right(self.bands, band) - 1, len(self.bands) - 2)
        low, high = self.bands[index], self.bands[index + 1]
        share = (band - low) / (high - low)
        curve = []
        for f_low, f_high in zip(self.table[index], self.table[index + 1]):
            inverse = (1 - share) / f_low ** 2 + share / f_high ** 2
            curve.append(1 / math.sqrt(inverse))
        return curve

    def frequency(self, band, vctrl):
        return interpolate(vctrl, self.vctrl, self.curve(band))


def settle_time(times, values, target, tolerance):
    """First time from which every later value stays within tolerance of target, relative.

    None when the last value is outside.
    """
    if len(times) != len(values) or not times:
        raise ValueError("settle_time: times and values must be equal, non-empty lists")
    if not target > 0 or not tolerance > 0:
        raise ValueError("settle_time: target and tolerance must be positive")
    settled = None
    for time, value in zip(times, values):
        if not math.isfinite(value):
            raise ValueError("settle_time: a value is not finite")
        if abs(value - target) <= tolerance * target:
            if settled is None:
                settled = time
        else:
            settled = None
    return settled


class Plant:
    """Oscillator, counter, monitor, forced taps and the averaged loop, stepped once a clk125 cycle."""

    def __init__(self, params):
        params = check(params)
        self.params = params
        self.tuning = Tuning(params)
        self.f_ref = params["f_ref_hz"]
        self.vdd = params["vdd"]
        self.share = params["pump_gain_share"]
        self.r = params["r_ohm"]
        self.c1 = params["c1_f"]
        self.c2 = params["c2_f"]
        self.force_tau = params["force_tau_s"]
        self.rail_settle = params.get("rail_settle_s", RAIL_SETTLE)

        # Loop and oscillator state
        self.time = 0.0
        self.vctrl = 0.0
        self.vc1 = 0.0
        self.phase_error = 0.0
        self.tap_phase = 0.0
        self.fb_phase = 0.0
        self.bias_since = None
        self.regulator_since = None
        self.bypass = None
        self.bypass_since = None
        self.held = True
        self.band = None
        self.curve = None
        self.fvco = 0.0
        self.code = 16

        # Counter state
        self.gate = False
        self.gate_start = 0
        self.gate_cycles = 0
        self.gate_select = 0
        self.hold_before = True
        self.counter = 0
        self.pipeline = [0] * COUNT_LAG

        # Test controls
        self.drift = None
        self.monitor_override = None
        self.oscillator_dead = False
        self.violations = []
        self.gate_widths = []

    def set_drift(self, start_s, ppm_per_us, duration_s):
        """Scale every frequency by a ramp of ppm_per_us from start_s, held after duration_s."""
        self.drift = (start_s, ppm_per_us, duration_s)

    def hold_drift(self):
        """Stop the drift where it is now."""
        if self.drift is not None:
            start, rate, duration = self.drift
            self.drift = (start, rate, min(duration, max(self.time - start, 0.0)))

    def drift_factor(self, time):
        if self.drift is None:
            return 1.0
        start, rate, duration = self.drift
        elapsed = min(max(time - start, 0.0), duration)
        return 1.0 + rate * elapsed

    def rail_up(self, time):
        """The oscillator's rail, up a settle time after reg_en rises and down while reg_en is low."""
        return (self.rail_settle is not None and self.regulator_since is not None
                and time - self.regulator_since >= self.rail_settle)

    def oscillator(self, vctrl, time):
        if self.oscillator_dead or self.bias_since is None or time - self.bias_since < START_DELAY:
            return 0.0
        if not self.rail_up(time):
            return 0.0
        return interpolate(vctrl, self.tuning.vctrl, self.curve) * self.drift_factor(time)

    def violation(self, text):
        self.violations.append(f"{self.time * 1e6:.3f} us: {text}")

    def step(self, out):
        """Advance one clk125 cycle under the controller outputs out, return its inputs."""
        dt = CLOCK_PERIOD
        if out["band"] != self.band:
            self.band = out["band"]
            self.curve = self.tuning.curve(self.band)
        if out["bias_en"] and self.bias_since is None:
            self.bias_since = self.time
        if not out["bias_en"]:
            self.bias_since = None
        if out["reg_en"] and self.regulator_since is None:
            self.regulator_since = self.time
        if not out["reg_en"]:
            self.regulator_since = None
        ratio = 16 + out["ratio_p"]
        self.code = out["pump_code"]

        # Check the force and hold protocol
        forces = [name for name in TAPS if out[name]]
        if len(forces) > 1:
            self.violation("two forces at once: " + " ".join(forces))
        if forces and not out["pfd_hold"]:
            self.violation("PFD released while vctrl is forced")

        # Check the supply protocol
        if out["reg_en"] and not out["bias_en"]:
            self.violation("reg_en set without bias_en")
        if self.bypass is not None and out["reg_bypass"] != self.bypass:
            self.bypass_since = self.time
            if not out["pfd_hold"]:
                self.violation("reg_bypass changed with the loop closed")
        self.bypass = out["reg_bypass"]

        # Move vctrl
        if forces and out["bias_en"]:
            tap = TAPS[forces[0]]
            self.vctrl = tap + (self.vctrl - tap) * math.exp(-dt / self.force_tau)
            self.vc1 = self.vctrl + (self.vc1 - self.vctrl) * math.exp(-dt / (self.r * self.c1))
            self.held = out["pfd_hold"]
        elif out["pfd_hold"] or not out["bias_en"]:
            self.share_charge(dt)
            self.held = True
        else:
            if self.held:
                self.phase_error = RELEASE_PHASE
                self.held = False
            self.close_loop(dt, ratio)

        # Advance the counted clocks
        tap_before, fb_before = self.tap_phase, self.fb_phase
        self.fvco = self.oscillator(self.vctrl, self.time + dt)
        self.tap_phase += self.fvco / 4 * 16 / ratio * dt
        self.fb_phase += self.fvco / ratio * dt
        self.time += dt

        self.count(out, tap_before, fb_before)
        high, low = self.vctrl > MONITOR_HIGH, self.vctrl < MONITOR_LOW
        if self.monitor_override is not None:
            high, low = self.monitor_override
        return {"count": self.pipeline[0], "vctrl_high": int(high), "vctrl_low": int(low)}

    def share_charge(self, dt):
        """Let C1 and C2 settle through R with no pump current."""
        step = dt / SUBSTEPS
        for _ in range(SUBSTEPS):
            current = (self.vctrl - self.vc1) / self.r
            self.vctrl -= current * step / self.c2
            self.vc1 += current * step / self.c1

    def close_loop(self, dt, ratio):
        """Averaged tristate PFD and pump into R and C1 in parallel with C2."""
        step = dt / SUBSTEPS
        pump = (8 + self.code) * PUMP_UNIT * self.share
        sign = 1.0 if self.tuning.rising else -1.0
        time = self.time
        for _ in range(SUBSTEPS):
            fvco = self.oscillator(self.vctrl, time)
            self.phase_error += (self.f_ref - fvco / ratio) * step

            # Slip a cycle the way the PFD does
            self.phase_error = min(max(self.phase_error, -1.0), 1.0)
            current = sign * pump * self.phase_error
            through_r = (self.vctrl - self.vc1) / self.r
            self.vctrl += (current - through_r) * step / self.c2
            self.vc1 += through_r * step / self.c1
            self.vctrl = min(max(self.vctrl, 0.0), self.vdd)
            time += step

    def count(self, out, tap_before, fb_before):
        """Gated ripple counter, read COUNT_LAG cycles late."""
        if out["count_clear"]:
            self.counter = 0
        if out["count_gate"] and not self.gate:
            self.gate_select = out["count_select"]
            self.gate_start = math.floor(fb_before if self.gate_select else tap_before)
            self.gate_cycles = 0
            if not self.gate_select and out["ratio_p"] != 0:
                self.violation("tap counted with the divider not at 16")
            if self.bypass_since is not None and self.rail_settle is not None \
                    and self.time - self.bypass_since < self.rail_settle:
                self.violation("count window opened while the rail settles after a reg_bypass change")
        if out["count_gate"]:
            if out["count_select"] != self.gate_select:
                self.violation("count_select changed with the gate open")
            phase = self.fb_phase if self.gate_select else self.tap_phase
            self.gate_cycles += 1
            self.counter = (math.floor(phase) - self.gate_start) % COUNTER_MODULUS
        elif self.gate and not (out["pfd_hold"] and not self.hold_before):
            # A window cut short by a restart is discarded, so only finished ones are judged
            self.gate_widths.append(self.gate_cycles)
        self.gate = bool(out["count_gate"])
        self.hold_before = bool(out["pfd_hold"])
        self.pipeline = self.pipeline[1:] + [self.counter]
