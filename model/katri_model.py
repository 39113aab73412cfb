from dataclasses import dataclass, field, replace

import numpy as np
from scipy.integrate import quad

CODES = 1024
COARSE = 256
LSB_VOUT = 0.977e-3
LSB_CAP = LSB_VOUT / 2
CAPACITORS = ("A", "B")

# Nominal thresholds above the replica base, in parts of its swing
START_THRESHOLD = 1 / 8
THRESHOLDS = np.array([START_THRESHOLD] + [START_THRESHOLD + 7 / 8 * m / 4 for m in (1, 2, 3)])


class ModelError(ValueError):
    pass


def ideal_taps(low=0.125, high=0.625):
    return np.linspace(low, high, COARSE + 1)


@dataclass
class Parameters:
    taps: np.ndarray = field(default_factory=ideal_taps)     # V_REF(0..256), V
    tau_a: float = 100e-9                   # R with C_A, s
    tau_b: float = 100e-9                   # R with C_B, s
    tau_replica: float = 100e-9             # R'C', s
    thresholds: np.ndarray = field(default_factory=lambda: THRESHOLDS.copy())   # start, m = 1, 2, 3
    delays: np.ndarray = field(default_factory=lambda: np.zeros(4))             # comparators, s
    logic_width: float = 0.0                # pulse width minus the crossing interval, s
    prestep_a: float = 0.0                  # pre-step error on C_A, V
    prestep_b: float = 0.0
    injection_a: float = 0.0                # level added by a pulse on C_A (m not 0), V
    injection_b: float = 0.0
    offset_a: float = 0.0                   # held level of m = 0 on C_A against vb(n), V
    offset_b: float = 0.0
    residual_times: np.ndarray = field(default_factory=lambda: np.array([0.0, 1e-6]))  # s after the pulse starts
    residual_in_row: np.ndarray = field(default_factory=lambda: np.zeros(2))   # vb error per volt of coarse step
    residual_row_change: np.ndarray = field(default_factory=lambda: np.zeros(2))
    sbuf_in: np.ndarray = field(default_factory=lambda: np.array([0.0, 1.0]))  # string buffer transfer, V
    sbuf_out: np.ndarray = field(default_factory=lambda: np.array([0.0, 1.0]))
    obuf_in: np.ndarray = field(default_factory=lambda: np.array([0.0, 1.0]))  # output buffer transfer, V
    obuf_out: np.ndarray = field(default_factory=lambda: np.array([0.0, 2.0]))

    def check(self):
        taps = np.asarray(self.taps, dtype=float)
        if taps.shape != (COARSE + 1,):
            raise ModelError(f"taps must hold {COARSE + 1} levels, not {taps.shape}")
        if not np.all(np.isfinite(taps)) or np.any(np.diff(taps) <= 0):
            raise ModelError("taps must be finite and rise from t0 to t256")
        for name in ("tau_a", "tau_b", "tau_replica"):
            value = getattr(self, name)
            if not np.isfinite(value) or value <= 0:
                raise ModelError(f"{name} must be a positive time, not {value}")
        thresholds = np.asarray(self.thresholds, dtype=float)
        if thresholds.shape != (4,) or np.any(np.diff(thresholds) <= 0) or thresholds[-1] >= 1:
            raise ModelError(f"thresholds must rise inside the replica swing, not {self.thresholds}")
        if np.asarray(self.delays).shape != (4,):
            raise ModelError("delays must give the start comparator and m = 1, 2, 3")
        times = np.asarray(self.residual_times, dtype=float)
        for name in ("residual_in_row", "residual_row_change"):
            if np.asarray(getattr(self, name)).shape != times.shape:
                raise ModelError(f"{name} must have one value for each of residual_times")
        if np.any(np.diff(times) <= 0):
            raise ModelError("residual_times must rise")
        for inputs, outputs in (("sbuf_in", "sbuf_out"), ("obuf_in", "obuf_out")):
            a, b = np.asarray(getattr(self, inputs)), np.asarray(getattr(self, outputs))
            if a.shape != b.shape or a.size < 2 or np.any(np.diff(a) <= 0):
                raise ModelError(f"{inputs} must rise and match {outputs} in length")
        scalars = [getattr(self, name) for name in ("logic_width", "prestep_a", "prestep_b", "injection_a",
                                                    "injection_b", "offset_a", "offset_b")]
        if not np.all(np.isfinite(scalars)):
            raise ModelError("every scalar parameter must be finite")
        return self


def _pick(params, capacitor, name):
    if capacitor not in CAPACITORS:
        raise ModelError(f"capacitor must be 'A' or 'B', not {capacitor!r}")
    return getattr(params, f"{name}_{capacitor.lower()}")


# BUFFERS

def string_buffer(params, level):
    return np.interp(level, params.sbuf_in, params.sbuf_out)


def output_buffer(params, held):
    return np.interp(held, params.obuf_in, params.obuf_out)


# PULSE

def pulse_width(params, m):
    """Width of the pulse for m = 1, 2, 3, from the ladder, the replica and the comparators."""
    theta = params.thresholds
    ramp = params.tau_replica * np.log((1 - theta[0]) / (1 - theta[m]))
    return ramp + (params.delays[m] - params.delays[0]) + params.logic_width


def fraction(params, capacitor, m):
    """Share of the coarse step that the pulse for m charges onto the capacitor."""
    if m == 0:
        return 0.0
    return 1.0 - np.exp(-pulse_width(params, m) / _pick(params, capacitor, "tau"))


def row_change(n):
    return (n + 1) % 16 == 0


def settling_error(params, capacitor, n, m):
    """Level error, per volt of coarse step, left by vb still settling while the pulse runs."""
    if m == 0:
        return 0.0
    residual = params.residual_row_change if row_change(n) else params.residual_in_row
    tau = _pick(params, capacitor, "tau")
    width = pulse_width(params, m)
    times = params.residual_times

    def weight(t):
        return np.interp(t, times, residual) * np.exp(-(width - t) / tau) / tau

    value, _ = quad(weight, 0.0, width, limit=200)
    return value


# HELD LEVELS

def held_level(params, code, capacitor):
    """Level that code holds on capacitor 'A' or 'B', in volts at the capacitor."""
    if not 0 <= int(code) < CODES or int(code) != code:
        raise ModelError(f"code must be 0 to {CODES - 1}, not {code}")
    n, m = divmod(int(code), 4)
    start = string_buffer(params, params.taps[n])
    level = start + _pick(params, capacitor, "offset")
    if m == 0:
        return float(level)
    step = string_buffer(params, params.taps[n + 1]) - start
    share = fraction(params, capacitor, m)
    level += step * share + step * settling_error(params, capacitor, n, m)
    level += _pick(params, capacitor, "prestep") * (1 - share) + _pick(params, capacitor, "injection")
    return float(level)


def held_levels(params):
    """Levels of all codes on both capacitors, shape (2, 1024)."""
    params.check()
    levels = np.empty((2, CODES))
    for row, capacitor in enumerate(CAPACITORS):
        for n in range(COARSE):
            start = string_buffer(params, params.taps[n])
            levels[row, 4 * n] = start + _pick(params, capacitor, "offset")
        for m in (1, 2, 3):
            for n in range(COARSE):
                levels[row, 4 * n + m] = held_level(params, 4 * n + m, capacitor)
    return levels


def vout(params, levels):
    return output_buffer(params, levels)


# FINE STEPS

def conversion_capacitors(count):
    """Capacitor of each conversion of a run of updates: C_A first, then alternating."""
    return [CAPACITORS[index % 2] for index in range(count)]


def fine_levels(params, coarse_codes):
    """Held levels of 4n .. 4n+4 for each coarse code n, on the capacitor each conversion uses."""
    params.check()
    coarse_codes = list(coarse_codes)
    capacitors = conversion_capacitors(5 * len(coarse_codes))
    levels = np.empty((len(coarse_codes), 5))
    for group, n in enumerate(coarse_codes):
        if not 0 <= n < COARSE:
            raise ModelError(f"coarse code must be 0 to {COARSE - 1}, not {n}")
        for m in range(5):
            code = 4 * n + m
            capacitor = capacitors[5 * group + m]
            if code == CODES:
                raise ModelError(f"coarse code {n} has no code 4n + 4")
            levels[group, m] = held_level(params, code, capacitor)
    return levels


def fine_steps(params, coarse_codes):
    """The four fine steps at each coarse code, in LSB at VOUT (levels at the capacitor / 0.4885 mV)."""
    return np.diff(fine_levels(params, coarse_codes), axis=1) / LSB_CAP


def fine_error(params, coarse_codes):
    """Largest fine step against a quarter of its coarse step, in LSB, as the fine bench reads it."""
    steps = fine_steps(params, coarse_codes)
    quarter = steps.sum(axis=1, keepdims=True) / 4
    return float(np.max(np.abs(steps - quarter)))


# LINEARITY

def dnl_inl(params):
    """Largest |DNL| and largest |INL| after endpoint correction, in LSB at VOUT.

    DNL at each code takes the worse of the two pairings (k on C_A and k+1 on C_B, or the
    reverse), because consecutive updates convert on alternate capacitors.
    """
    volts = vout(params, held_levels(params))
    first = volts[:, 0].mean()
    last = volts[:, -1].mean()
    lsb = (last - first) / (CODES - 1)
    if not lsb > 0:
        raise ModelError("VOUT does not rise from code 0 to code 1023")

    a_to_b = (volts[1, 1:] - volts[0, :-1]) / lsb - 1
    b_to_a = (volts[0, 1:] - volts[1, :-1]) / lsb - 1
    dnl = np.where(np.abs(a_to_b) >= np.abs(b_to_a), a_to_b, b_to_a)

    line = first + lsb * np.arange(CODES)
    deviation = (volts - line) / lsb
    inl = np.where(np.abs(deviation[0]) >= np.abs(deviation[1]), deviation[0], deviation[1])
    return float(np.max(np.abs(dnl))), float(np.max(np.abs(inl))), dnl, inl


def ideal():
    return Parameters()


def with_changes(params, **changes):
    return replace(params, **changes)
