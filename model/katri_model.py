from dataclasses import dataclass, field, replace

import numpy as np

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


def _one_level():
    return np.array([0.375])


@dataclass
class Parameters:
    taps: np.ndarray = field(default_factory=ideal_taps)     # V_REF(0..256), V
    tau_a: float = 100e-9                   # R with C_A, s
    tau_b: float = 100e-9                   # R with C_B, s
    tau_replica: float = 100e-9             # R'C', s
    thresholds: np.ndarray = field(default_factory=lambda: THRESHOLDS.copy())   # start, m = 1, 2, 3
    delays: np.ndarray = field(default_factory=lambda: np.zeros(4))             # comparators, s
    logic_width: np.ndarray = field(default_factory=lambda: np.zeros(3))        # m = 1, 2, 3, s

    # Plate terms, one value or one at each level (vb(n), V) of the capacitor's conversions
    plate_levels_a: np.ndarray = field(default_factory=_one_level)
    plate_levels_b: np.ndarray = field(default_factory=_one_level)
    offset_a: np.ndarray = 0.0              # c: level of m = 0 against vb(n), V
    offset_b: np.ndarray = 0.0
    prestep_a: np.ndarray = 0.0             # P: plate error when the pulse starts, V
    prestep_b: np.ndarray = 0.0
    injection_a: np.ndarray = 0.0           # J: level added by the pulse's edges, V
    injection_b: np.ndarray = 0.0
    float_share_a: float = 0.0              # C_b / (C_A + C_b): X ends the step after the pulse
    float_share_b: float = 0.0

    # vb error per volt of coarse step, by level (rows) and time after the pulse starts (columns)
    residual_times: np.ndarray = field(default_factory=lambda: np.array([0.0, 1e-6]))
    residual_levels_in_row: np.ndarray = field(default_factory=_one_level)
    residual_in_row: np.ndarray = field(default_factory=lambda: np.zeros(2))
    residual_levels_row_change: np.ndarray = field(default_factory=_one_level)
    residual_row_change: np.ndarray = field(default_factory=lambda: np.zeros(2))

    # From S_top opening to the read on H
    top_step_a: float = 0.0                 # level moved by S_top opening at cycle 30, V
    top_step_b: float = 0.0
    top_share_a: float = 0.0                # C_t / (C_A + C_t), S_bot closing onto the isolated top plate
    top_share_b: float = 0.0
    swap_share_a: float = 0.0               # eps = C_H / (C_A + C_H), S_out closing onto H
    swap_share_b: float = 0.0
    swap_offset_a: float = 0.0              # level added by S_out's own charge at the swap, V
    swap_offset_b: float = 0.0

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
        if np.asarray(self.logic_width).shape != (3,):
            raise ModelError("logic_width must give m = 1, 2, 3")

        for side in "ab":
            points = _rising(self, f"plate_levels_{side}")
            for name in ("offset", "prestep", "injection"):
                values = np.asarray(getattr(self, f"{name}_{side}"), dtype=float)
                if values.ndim != 0 and values.shape != points.shape:
                    raise ModelError(f"{name}_{side} must be one value or one for each of plate_levels_{side}")

        times = np.asarray(self.residual_times, dtype=float)
        if times.ndim != 1 or times.size < 2 or np.any(np.diff(times) <= 0):
            raise ModelError("residual_times must rise")
        for kind in ("in_row", "row_change"):
            points = _rising(self, f"residual_levels_{kind}")
            values = np.asarray(getattr(self, f"residual_{kind}"), dtype=float)
            if values.shape not in (times.shape, (points.size, times.size)):
                raise ModelError(f"residual_{kind} must hold one row of residual_times for each level")

        for inputs, outputs in (("sbuf_in", "sbuf_out"), ("obuf_in", "obuf_out")):
            a, b = np.asarray(getattr(self, inputs)), np.asarray(getattr(self, outputs))
            if a.shape != b.shape or a.size < 2 or np.any(np.diff(a) <= 0):
                raise ModelError(f"{inputs} must rise and match {outputs} in length")
        for side in "ab":
            for name in ("float_share", "top_share", "swap_share"):
                share = getattr(self, f"{name}_{side}")
                if not np.isfinite(share) or not 0 <= share < 0.5:
                    raise ModelError(f"{name}_{side} must be a share from 0 to 0.5, not {share}")
        arrays = [self.delays, self.logic_width, self.offset_a, self.offset_b, self.prestep_a,
                  self.prestep_b, self.injection_a, self.injection_b, self.residual_in_row,
                  self.residual_row_change, self.top_step_a, self.top_step_b, self.swap_offset_a,
                  self.swap_offset_b]
        if not all(np.all(np.isfinite(np.asarray(value, dtype=float))) for value in arrays):
            raise ModelError("every parameter must be finite")
        return self


def _rising(params, name):
    points = np.atleast_1d(np.asarray(getattr(params, name), dtype=float))
    if points.ndim != 1 or not np.all(np.isfinite(points)) or np.any(np.diff(points) <= 0):
        raise ModelError(f"{name} must rise")
    return points


def _side(capacitor):
    if capacitor not in CAPACITORS:
        raise ModelError(f"capacitor must be 'A' or 'B', not {capacitor!r}")
    return capacitor.lower()


def _pick(params, capacitor, name):
    return getattr(params, f"{name}_{_side(capacitor)}")


def _other(capacitor):
    return "B" if _side(capacitor) == "a" else "A"


def by_level(levels, values, level):
    """A value measured at a few levels, linear between them and held beyond the outer ones."""
    values = np.asarray(values, dtype=float)
    if values.ndim == 0:
        return float(values)
    return float(np.interp(level, np.atleast_1d(levels), values))


def _extend(inputs, outputs, value):
    """Piecewise linear through the points, extended on the slope of the outer pair."""
    inputs, outputs = np.asarray(inputs, dtype=float), np.asarray(outputs, dtype=float)
    result = np.interp(value, inputs, outputs)
    low = (outputs[1] - outputs[0]) / (inputs[1] - inputs[0])
    high = (outputs[-1] - outputs[-2]) / (inputs[-1] - inputs[-2])
    result = np.where(value < inputs[0], outputs[0] + (value - inputs[0]) * low, result)
    result = np.where(value > inputs[-1], outputs[-1] + (value - inputs[-1]) * high, result)
    return result


# BUFFERS

def string_buffer(params, level):
    return _extend(params.sbuf_in, params.sbuf_out, level)


def output_buffer(params, held):
    return _extend(params.obuf_in, params.obuf_out, held)


def coarse_step(params, n):
    """vb(n), and vb(n+1) - vb(n)."""
    start = float(string_buffer(params, params.taps[n]))
    return start, float(string_buffer(params, params.taps[n + 1])) - start


# PULSE

def pulse_width(params, m):
    """Width of the pulse for m = 1, 2, 3: replica ramp between the start threshold and that of
    m, the two comparators' delays and the logic path of that m."""
    theta = params.thresholds
    ramp = params.tau_replica * np.log((1 - theta[0]) / (1 - theta[m]))
    return ramp + (params.delays[m] - params.delays[0]) + params.logic_width[m - 1]


def share_of(tau, width):
    return 1.0 - np.exp(-width / tau)


def fraction(params, capacitor, m):
    """f_X(m), the share of the coarse step that the pulse for m charges onto the capacitor."""
    if m == 0:
        return 0.0
    return float(share_of(_pick(params, capacitor, "tau"), pulse_width(params, m)))


def row_change(n):
    return (n + 1) % 16 == 0


def residual_at(params, n, level):
    """vb error per volt of coarse step at residual_times, for the tap change after coarse code n."""
    kind = "row_change" if row_change(n) else "in_row"
    values = np.asarray(getattr(params, f"residual_{kind}"), dtype=float)
    if values.ndim == 1:
        return values
    levels = np.atleast_1d(np.asarray(getattr(params, f"residual_levels_{kind}"), dtype=float))
    position = float(np.interp(level, levels, np.arange(levels.size)))
    low = int(np.floor(position))
    high = min(low + 1, levels.size - 1)
    return values[low] + (position - low) * (values[high] - values[low])


def charge_weighted(times, residual, tau, width):
    """Residual weighted by the RC charge of a pulse of this width: the step share it costs.

    The residual is linear between its samples and held beyond them, so each piece integrates
    exactly against exp((t - width) / tau) / tau."""
    times = np.asarray(times, dtype=float)
    inside = times[(times > 0) & (times < width)]
    knots = np.concatenate([[0.0], inside, [width]])
    values = np.interp(knots, times, residual)
    slope = np.diff(values) / np.diff(knots)
    decay = np.exp((knots - width) / tau)
    start = values[:-1] - slope * tau
    end = values[1:] - slope * tau
    return float(np.sum(end * decay[1:] - start * decay[:-1]))


def settling_error(params, capacitor, n, m):
    """r(n, m): level error, per volt of coarse step, left by vb still settling while the pulse runs."""
    if m == 0:
        return 0.0
    level = float(string_buffer(params, params.taps[n]))
    return charge_weighted(params.residual_times, residual_at(params, n, level),
                           _pick(params, capacitor, "tau"), pulse_width(params, m))


# LEVELS

def _code(code):
    if int(code) != code or not 0 <= int(code) < CODES:
        raise ModelError(f"code must be 0 to {CODES - 1}, not {code}")
    return divmod(int(code), 4)


def _plate_term(params, capacitor, name, level):
    side = _side(capacitor)
    return by_level(getattr(params, f"plate_levels_{side}"), getattr(params, f"{name}_{side}"), level)


def plate_level(params, code, capacitor):
    """Level on capacitor 'A' or 'B' after the pulse, before S_top opens, in volts."""
    n, m = _code(code)
    start = float(string_buffer(params, params.taps[n]))
    level = start + _plate_term(params, capacitor, "offset", start)
    if m == 0:
        return level
    start, step = coarse_step(params, n)
    share = fraction(params, capacitor, m)
    prestep = _plate_term(params, capacitor, "prestep", start)
    injection = _plate_term(params, capacitor, "injection", start)
    level += step * (share + settling_error(params, capacitor, n, m))
    level += prestep * (1 - share) + injection
    return level + float_step(params, code, capacitor)


def _uncharged_step(params, code, capacitor, share):
    """The part of the coarse step that the pulse left uncharged, times a share. Zero for m = 0,
    where the taps never move."""
    n, m = _code(code)
    if m == 0:
        return 0.0
    _, step = coarse_step(params, n)
    return (1 - fraction(params, capacitor, m)) * step * _pick(params, capacitor, share)


def float_step(params, code, capacitor):
    """Level moved after the pulse, while X ends the coarse step with S_bot open and the bottom
    plate's parasitic draws its share."""
    return _uncharged_step(params, code, capacitor, "float_share")


def top_share_step(params, code, capacitor):
    """Level moved by S_bot closing onto the isolated top plate, with the bottom plate still
    holding the part of the coarse step that the pulse did not charge."""
    return _uncharged_step(params, code, capacitor, "top_share")


def shared_level(params, code, capacitor):
    """Plate level after S_top opens at cycle 30 and S_bot closes at cycle 31, before the swap."""
    return plate_level(params, code, capacitor) + _pick(params, capacitor, "top_step") \
        + top_share_step(params, code, capacitor)


def swap(params, capacitor, plate, before):
    """Level on H after S_out joins the plate to H, which held `before`."""
    share = _pick(params, capacitor, "swap_share")
    return plate + share * (before - plate) + _pick(params, capacitor, "swap_offset")


def update_level(params, code, capacitor):
    """Level on H after an update swap, where TRK left H on vb(n): what fine and agree read."""
    n, _ = _code(code)
    tracked = float(string_buffer(params, params.taps[n]))
    return swap(params, capacitor, shared_level(params, code, capacitor), tracked)


def _refreshed(params, capacitor, own, theirs):
    other = _other(capacitor)
    eps, eps_other = _pick(params, capacitor, "swap_share"), _pick(params, other, "swap_share")
    offset, offset_other = _pick(params, capacitor, "swap_offset"), _pick(params, other, "swap_offset")
    # H_X = (1 - eps_X) Q_X + eps_X H_Y + d_X and H_Y = (1 - eps_Y) Q_Y + eps_Y H_X + d_Y
    return ((1 - eps) * own + offset + eps * ((1 - eps_other) * theirs + offset_other)) \
        / (1 - eps * eps_other)


def held_level(params, code, capacitor):
    """Level on H once refreshes have swapped the two capacitors in turn, each onto the level
    that the other left, with this capacitor's swap the latest."""
    own, theirs = shared_level(params, code, capacitor), shared_level(params, code, _other(capacitor))
    return _refreshed(params, capacitor, own, theirs)


def held_levels(params):
    """Static levels of all codes on both capacitors, shape (2, 1024)."""
    params.check()
    shared = np.array([[shared_level(params, code, capacitor) for code in range(CODES)]
                       for capacitor in CAPACITORS])
    return np.array([_refreshed(params, "A", shared[0], shared[1]),
                     _refreshed(params, "B", shared[1], shared[0])])


def vout(params, levels):
    return output_buffer(params, levels)


# FINE STEPS

def conversion_capacitors(count):
    """Capacitor of each conversion of a run of updates: C_A first, then alternating."""
    return [CAPACITORS[index % 2] for index in range(count)]


def fine_levels(params, coarse_codes):
    """Levels on H after the update swaps of 4n .. 4n+4, for each coarse code n, on the
    capacitor each conversion uses."""
    params.check()
    coarse_codes = list(coarse_codes)
    capacitors = conversion_capacitors(5 * len(coarse_codes))
    levels = np.empty((len(coarse_codes), 5))
    for group, n in enumerate(coarse_codes):
        if not 0 <= n < COARSE:
            raise ModelError(f"coarse code must be 0 to {COARSE - 1}, not {n}")
        for m in range(5):
            code = 4 * n + m
            if code == CODES:
                raise ModelError(f"coarse code {n} has no code 4n + 4")
            levels[group, m] = update_level(params, code, capacitors[5 * group + m])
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

def worse(first, second):
    """Element by element, whichever of the two is larger in magnitude."""
    return np.where(np.abs(first) >= np.abs(second), first, second)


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
    dnl = worse(a_to_b, b_to_a)

    line = first + lsb * np.arange(CODES)
    deviation = (volts - line) / lsb
    inl = worse(deviation[0], deviation[1])
    return float(np.max(np.abs(dnl))), float(np.max(np.abs(inl))), dnl, inl


def ideal():
    return Parameters()


def with_changes(params, **changes):
    return replace(params, **changes)
