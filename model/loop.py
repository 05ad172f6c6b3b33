"""Charge-pump loop in the phase domain"""

import numpy as np
from scipy.linalg import expm
from scipy.optimize import brentq

BOLTZMANN = 1.380649e-23


def _check_loop(current, kvco, n, r, c1, c2):
    values = {"current": current, "kvco": kvco, "n": n, "r": r, "c1": c1, "c2": c2}
    for name, value in values.items():
        if not np.isfinite(value):
            raise ValueError(f"{name} is not finite")
    for name in ("current", "n", "r", "c1"):
        if values[name] <= 0:
            raise ValueError(f"{name} must be positive, not {values[name]:g}")
    if c2 < 0:
        raise ValueError(f"c2 must not be negative, not {c2:g}")
    if kvco == 0:
        raise ValueError("oscillator gain is zero")


def filter_impedance(f, r, c1, c2):
    """Impedance of R in series with C1, all in parallel with C2."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    return 1 / (s * c2 + s * c1 / (1 + s * r * c1))


def open_loop(f, current, kvco, n, r, c1, c2, delay=0.0):
    """Open-loop gain Icp Kvco Z(s) / (N s), with Kvco in Hz/V.

    delay is a pure delay in the loop, for example half a reference period
    for the sampling of the detector.
    """
    _check_loop(current, kvco, n, r, c1, c2)
    f = np.asarray(f, dtype=float)
    s = 2j * np.pi * f
    gain = current * abs(kvco) * filter_impedance(f, r, c1, c2) / (n * s)
    return gain * np.exp(-s * delay)


def crossover(current, kvco, n, r, c1, c2, delay=0.0, low=1e3, high=1e10):
    """Unity-gain frequency of the open loop in Hz."""
    def excess(log_f):
        return np.log(abs(open_loop(10 ** log_f, current, kvco, n, r, c1, c2, delay)))
    if excess(np.log10(low)) < 0 or excess(np.log10(high)) > 0:
        raise ValueError("open-loop gain does not cross unity between "
                         f"{low:g} and {high:g} Hz")
    return 10 ** brentq(excess, np.log10(low), np.log10(high), xtol=1e-9)


def phase_margin(current, kvco, n, r, c1, c2, delay=0.0):
    """Phase margin in degrees at the unity-gain frequency."""
    fc = crossover(current, kvco, n, r, c1, c2, delay)
    gain = open_loop(fc, current, kvco, n, r, c1, c2, delay)
    angle = float(np.angle(gain))
    if angle > 0:
        angle -= 2 * np.pi
    return 180.0 + np.degrees(angle)


def closed_loop(f, current, kvco, n, r, c1, c2, delay=0.0):
    """Output phase over reference phase, N L / (1 + L)."""
    gain = open_loop(f, current, kvco, n, r, c1, c2, delay)
    return n * gain / (1 + gain)


def bandwidth_3db(current, kvco, n, r, c1, c2, delay=0.0):
    """Frequency at which the closed loop falls 3 dB below its low-frequency gain."""
    def excess(log_f):
        gain = abs(closed_loop(10 ** log_f, current, kvco, n, r, c1, c2, delay)) / n
        return gain - 1 / np.sqrt(2)
    fc = crossover(current, kvco, n, r, c1, c2, delay)
    return 10 ** brentq(excess, np.log10(fc), np.log10(fc) + 3, xtol=1e-9)


def noise_transfers(f, current, kvco, n, r, c1, c2, f_ref, delay=0.0):
    """Power transfer of each source to the output phase in rad^2/Hz.

    timing: input-referred edge time in s^2/Hz (reference, detector, pump,
    divider); oscillator: oscillator phase in rad^2/Hz; control: a voltage on
    vctrl in V^2/Hz; resistor: the filter resistor's own noise voltage.
    """
    f = np.asarray(f, dtype=float)
    gain = open_loop(f, current, kvco, n, r, c1, c2, delay)
    high = 1 / (1 + gain)
    low = gain / (1 + gain)
    s = 2j * np.pi * f
    divider = (1 / (s * c2)) / (r + 1 / (s * c1) + 1 / (s * c2)) if c2 > 0 else np.ones_like(s)
    vco = (kvco / f) ** 2
    return {
        "timing": (2 * np.pi * n * f_ref) ** 2 * np.abs(low) ** 2,
        "oscillator": np.abs(high) ** 2,
        "control": vco * np.abs(high) ** 2,
        "resistor": vco * np.abs(divider * high) ** 2,
    }


def pump_timing_noise(current_noise, duty, current, f_ref):
    """Input-referred timing noise in s^2/Hz of a pump that is on for duty of each cycle."""
    if not 0 < duty <= 1:
        raise ValueError(f"duty must lie in (0, 1], not {duty:g}")
    if current <= 0 or f_ref <= 0:
        raise ValueError("pump current and reference frequency must be positive")
    return duty * np.asarray(current_noise, dtype=float) / (current * f_ref) ** 2


def edge_timing_noise(sigma, f_ref):
    """Single-sided timing noise in s^2/Hz of white edge jitter sigma, one edge a cycle."""
    return 2 * sigma ** 2 / f_ref


def resistor_noise(r, temperature_c):
    """Thermal noise voltage of a resistor in V^2/Hz."""
    return 4 * BOLTZMANN * (temperature_c + 273.15) * r


def rms_jitter(f, phase_noise, f_out, low=10e3, high=100e6):
    """Integrated jitter in s of a single-sided phase noise in rad^2/Hz.

    The spectrum is integrated on a log grid between low and high, with
    linear interpolation in log-log between the given points.
    """
    f = np.asarray(f, dtype=float)
    density = np.asarray(phase_noise, dtype=float)
    if f.ndim != 1 or density.shape != f.shape or f.size < 2:
        raise ValueError("frequency and spectrum must be 1-D arrays of one length")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(density))):
        raise ValueError("spectrum holds a non-finite value")
    if np.any(np.diff(f) <= 0) or np.any(density < 0):
        raise ValueError("frequencies must rise and densities must not be negative")
    if f[0] > low or f[-1] < high:
        raise ValueError(f"spectrum from {f[0]:g} to {f[-1]:g} Hz does not cover "
                         f"{low:g} to {high:g} Hz")
    grid = np.logspace(np.log10(low), np.log10(high), 2000)
    floor = np.maximum(density, 1e-300)
    values = np.exp(np.interp(np.log(grid), np.log(f), np.log(floor)))
    return np.sqrt(np.trapezoid(values, grid)) / (2 * np.pi * f_out)


def spur_dbc(ripple, kvco, f_ref):
    """First reference sideband of a vctrl ripple of amplitude ripple in V, narrow-band FM."""
    if not ripple >= 0 or f_ref <= 0:
        raise ValueError("ripple must not be negative and f_ref must be positive")
    beta = abs(kvco) * ripple / f_ref
    if beta == 0:
        raise ValueError("zero ripple has no spur level")
    return 20 * np.log10(beta / 2)


def fundamental(t, value, f):
    """Amplitude of the component at f over the whole periods of a waveform.

    A record up to a hundredth of a period short of a whole number still
    counts, and its ends are held over the gap.
    """
    t = np.asarray(t, dtype=float)
    value = np.asarray(value, dtype=float)
    if t.ndim != 1 or value.shape != t.shape or t.size < 8:
        raise ValueError("need a 1-D waveform of eight samples or more")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time does not increase")
    periods = int(np.floor((t[-1] - t[0]) * f + 1e-2))
    if periods < 1:
        raise ValueError("waveform is shorter than one period")
    stop = t[0] + periods / f
    grid = np.linspace(t[0], stop, 4096 * periods + 1)
    sampled = np.interp(grid, t, value)
    phasor = np.exp(-2j * np.pi * f * grid)
    return float(2 * abs(np.trapezoid(sampled * phasor, grid)) / (stop - t[0]))


def step_response(step, cycles, current, kvco, n, r, c1, c2, f_ref, leak=0.0):
    """Phase error (fb minus ref, s) at each reference edge after a phase step.

    The pump delivers a pulse of the error's width at each edge and the
    filter and oscillator phase are integrated exactly between edges.
    """
    _check_loop(current, kvco, n, r, c1, c2)
    if cycles < 1:
        raise ValueError("need one cycle or more")
    period = 1 / f_ref
    c2 = max(c2, c1 * 1e-6)

    # State vctrl, C1 voltage, oscillator phase in cycles; input pump current
    a = np.array([[-(1 / r + leak) / c2, 1 / (r * c2), 0.0],
                  [1 / (r * c1), -1 / (r * c1), 0.0],
                  [abs(kvco), 0.0, 0.0]])
    b = np.array([1 / c2, 0.0, 0.0])

    def advance(x, width, drive):
        block = np.zeros((4, 4))
        block[:3, :3] = a * width
        block[:3, 3] = b * width
        return (expm(block) @ np.append(x, drive))[:3]

    state = np.zeros(3)
    errors = []
    for _ in range(cycles):
        error = step - state[2] / (n * f_ref)
        errors.append(error)
        width = min(abs(error), period)
        state = advance(state, width, np.sign(error) * current)
        state = advance(state, period - width, 0.0)
    return np.array(errors)


def trim_code(delta_count, n, trim_k):
    """Pump code of the gain trim, (8 + code) x delta count = K x N, rounded and clipped."""
    if not delta_count > 0:
        raise ValueError(f"count difference {delta_count} is not positive")
    code = int(np.floor(trim_k * n / delta_count + 0.5)) - 8
    return int(np.clip(code, 0, 31))


def window_count(f_vco, window_cycles, f_clk=125e6, prescale=4):
    """Count of fvco/prescale over window_cycles of the controller clock."""
    return int(np.floor(f_vco / prescale * window_cycles / f_clk))
