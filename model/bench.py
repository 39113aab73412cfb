#!/usr/bin/env python3
import os
import pathlib
import re
import resource
import subprocess
import sys

import numpy as np
from scipy.optimize import minimize_scalar

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import katri_model as model  # noqa: E402
from stimulus import FINE_COARSE  # noqa: E402

CYCLE = 62.5e-9
EDGE = 1e-9
RSRC = "1k"
STEP_SIZE = "1n"                # largest time step of every transient
HALF = 0.9                      # logic threshold, V
FORCE_SIEMENS = 1e-2
# At reltol 1e-3 S_top's step and vb at the pulse start move by up to 0.1 LSB and 0.03 of a
# coarse step; at 1e-4 every term lies within 0.002 LSB of a run at 1e-5.
OPTIONS = ".options reltol=1e-4 vntol=1e-7 abstol=1e-12 method=gear noopiter"
# The terms of the conversions and of the swaps below are charges on the plates, H and vb,
# which hold within 0.0022 LSB when the charge tolerance of the small nodes is raised tenfold
# (m = 3's logic delay moves by 0.25 ns, 0.002 LSB). The swap runs keep the default: there
# S_top's step moves by 0.06 LSB and the logic delay of m = 1 by 0.37 ns.
LOOSE_OPTIONS = "option chgtol=1e-13"

# CONVERSIONS
IN_ROW_TAPS = (8, 128, 248)     # C_A converts m = 3 from each, inside a row
ROW_CHANGE_TAPS = (15, 127, 239)   # C_B converts m = 3 from each, over a row change
FREEZE = 2e-9                   # S_bot opens (cycle 24)
ZERO_READ = FREEZE + 6e-9       # plate as m = 0 leaves it, once S_bot is off
TAP_CHANGE = ZERO_READ + 1e-9   # taps to n + 1, two cycles before STEP as at cycle 24
STEP_AT = TAP_CHANGE + 2 * CYCLE   # replica starts (cycle 26)
STOP_MARGIN = 4e-9              # plate read this long after the pulse ends
STOP_GUARD = 1e-9               # run past that read
# The first conversion's room past its predicted pulse end. The prediction takes m = 2's
# comparator, and a mismatch sample moves m = 3's crossing by up to 9 ns against it (pulse_match);
# 3 ns of room fell short on 12 of 120 samples of the clean-clone run of 3c6e5de.
STOP_ROOM = 25e-9
# The later conversions stop where the first one's pulse ended. Their own pulses ended up to
# 1.3 ns later in the clean-clone run of e73b570, which left 3 of 120 samples 0.3 ns short.
STOP_SPREAD = 5e-9
RAMP_POINTS = (30e-9, 70e-9, 110e-9)   # replica samples after STEP in the swap runs
FIT_FROM = 8e-9                 # pulse trajectory fitted from here, past S_bot's closing
FIT_SPACING = 1e-9
RESIDUAL_SPACING = 2e-9
REPLICA_FROM = 10e-9            # replica ramp fitted from here after STEP

# SWAPS
BOTTOM_LEVEL = 0.02             # floating bottom plate at the start, V
TOP_OPEN = 2e-9                 # S_top opens (cycle 30)
BOTTOM_CLOSE = TOP_OPEN + 6e-9  # S_bot closes onto the isolated top plate (cycle 31)
SWAP_FIRST = BOTTOM_CLOSE + 6e-9   # S_out closes onto H held above the plate
READ_DELAY = 52.5e-9            # fine and agree read H this long after S_out closes
# Each swap starts from an operating point, with H quiet and the output buffer settled as fine,
# agree and a refresh see it. The swap onto H below the plate therefore has a run of its own, from
# cycle 31.5 with S_bot closed: one onto H that TRK had moved 22 ns before gave S_out's own charge
# 0.06 LSB more on C_B than on C_A at ss_hot.
SWAP_BELOW = 2e-9               # S_out closes onto H held below the plate (cycle 32)
SWAP_TAP = 128
SWAP_PLATE = 0.125 + 0.5 * SWAP_TAP / model.COARSE - BOTTOM_LEVEL   # plate once S_bot has closed, V
SWAP_PULSES = {"a": 1, "b": 2}  # the replica times the pulse of this m during each swap run
PULSE_START = BOTTOM_CLOSE + 3e-9   # after S_bot closes: STEP's edge would move the floating bottom plate
# The pulses for m = 1 and 2 end 78 ns and 136 ns into their runs at ss_hot.
SWAP_STOP = {1: 85.5e-9, 2: 145.5e-9}

FORCED = {"ta": "xcore.ta", "ba": "xcore.ba", "tb": "xcore.tb", "bb": "xcore.bb", "h": "h"}
LOGIC = ["topa", "topb", "bota", "botb", "step", "arm", "outa", "outb", "trk", "selb", "m0", "m1", "hclr"]
COMPARATORS = ("cs", "c1", "c2", "c3")
LADDER = ("vts", "vt1", "vt2", "vt3")


class BenchError(RuntimeError):
    pass


# STIMULUS

def waveform(initial, changes=()):
    """PWL points from an initial level and (time, level) changes with 1 ns edges."""
    points = [(0.0, initial)]
    level = initial
    for time, new in changes:
        points += [(time, level), (time + EDGE, new)]
        level = new
    return points + [(1.0, level)]


def tap_selects(tap, changes=()):
    """Row and column waveforms that select tap, then each tap of changes at its time."""
    waves = {}
    for line, count, index in (("row", 17, lambda t: t // 16), ("col", 16, lambda t: t % 16)):
        for number in range(count):
            waves[f"{line}{number}"] = ("logic", waveform(int(index(tap) == number),
                                                          [(time, int(index(new) == number)) for time, new in changes]))
    return waves


def case(logic=None, taps=(SWAP_TAP, ()), forces=None):
    """Every control source of one analysis: precharging and idle unless changed."""
    levels = {name: waveform(0) for name in LOGIC}
    for name in ("topa", "topb", "bota", "botb"):
        levels[name] = waveform(1)
    levels.update(logic or {})
    sources = {name: ("logic", wave) for name, wave in levels.items()}
    sources.update(tap_selects(*taps))
    for node in FORCED:
        level = (forces or {}).get(node)
        sources[f"force_{node}"] = ("volts", waveform(0 if level is None else 1))
        sources[f"level_{node}"] = ("volts", waveform(0 if level is None else level))
    return sources


def pwl(kind, points, vdd):
    scale = vdd if kind == "logic" else 1.0
    return " ".join(f"{time:.6g} {level * scale:.6g}" for time, level in points)


def ideal_tap(tap):
    return 0.125 + 0.5 * tap / model.COARSE


def other_side(capacitor):
    return "b" if capacitor == "a" else "a"


def conversion_case(capacitor, tap):
    """m = 3 on one capacitor from an exact precharge at tap. S_bot opens first, so the plate
    shows m = 0's level before the taps move. The idle capacitor holds, and H floats near the
    level as after cycle 23."""
    other = other_side(capacitor)
    logic = {"step": waveform(0, [(STEP_AT, 1)]), "arm": waveform(0, [(STEP_AT, 1)]),
             "m0": waveform(1), "m1": waveform(1), "selb": waveform(int(capacitor == "b")),
             f"bot{capacitor}": waveform(1, [(FREEZE, 0)]), f"top{other}": waveform(0)}
    forces = {f"t{other}": ideal_tap(tap), "h": ideal_tap(tap)}
    return case(logic, (tap, [(TAP_CHANGE, tap + 1)]), forces=forces)


def swap_case(capacitor):
    """From cycle 29.9: S_top closed on a plate whose bottom floats above VSSA, H held above the
    plate, both set for the operating point. S_top opens, S_bot closes and S_out swaps onto H.
    The replica meanwhile times the pulse of another m, routed to the idle capacitor, whose
    S_bot is closed already."""
    other = other_side(capacitor)
    m = SWAP_PULSES[capacitor]
    logic = {f"top{capacitor}": waveform(1, [(TOP_OPEN, 0)]),
             f"bot{capacitor}": waveform(0, [(BOTTOM_CLOSE, 1)]),
             f"out{capacitor}": waveform(0, [(SWAP_FIRST, 1)]), f"top{other}": waveform(0),
             "selb": waveform(int(other == "b")), "m0": waveform(m & 1), "m1": waveform(m >> 1),
             "step": waveform(0, [(PULSE_START, 1)]), "arm": waveform(0, [(PULSE_START, 1)])}
    forces = {f"b{capacitor}": BOTTOM_LEVEL, "h": ideal_tap(SWAP_TAP), f"t{other}": ideal_tap(SWAP_TAP)}
    return case(logic, forces=forces)


def below_case(capacitor):
    """From cycle 31.5: S_top open on a top plate held where S_bot's closing leaves it in the
    swap run, S_bot closed, and H held below the plate. S_out swaps onto H."""
    other = other_side(capacitor)
    logic = {f"top{capacitor}": waveform(0), f"top{other}": waveform(0),
             f"out{capacitor}": waveform(0, [(SWAP_BELOW, 1)])}
    forces = {f"t{capacitor}": SWAP_PLATE, "h": SWAP_PLATE - BOTTOM_LEVEL, f"t{other}": ideal_tap(SWAP_TAP)}
    return case(logic, forces=forces)


def source_name(name):
    return f"v{name}"


def alter(sources, vdd):
    return [f"alter @{source_name(name)}[pwl] = [ {pwl(kind, points, vdd)} ]"
            for name, (kind, points) in sources.items()]


def control_sources(sources, vdd):
    lines = ["* CONTROLS"]
    for name in LOGIC:
        kind, points = sources[name]
        lines.append(f"{source_name(name)} {name}_src 0 pwl({pwl(kind, points, vdd)})")
        lines.append(f"r{name} {name}_src {name} {RSRC}")
    lines.append("* TAP SELECTS, STRAIGHT AS FROM THE SEQUENCER'S BRIDGE")
    for name, (kind, points) in sources.items():
        if name.startswith(("row", "col")):
            lines.append(f"{source_name(name)} {name} 0 pwl({pwl(kind, points, vdd)})")
    lines.append("* FLOATING NODES HELD FOR THE OPERATING POINT ONLY")
    lines.append("* Each force draws no current once t > 0, like .ic, but its level can change by alter.")
    for node, net in FORCED.items():
        for kind in ("force", "level"):
            _, points = sources[f"{kind}_{node}"]
            lines.append(f"{source_name(f'{kind}_{node}')} {kind}_{node} 0 pwl({pwl('volts', points, vdd)})")
        lines.append(f"bforce_{node} {net} 0 i = {FORCE_SIEMENS:g} * (1 - u(time)) * v(force_{node})"
                     f" * (v({net}) - v(level_{node}))")
    return lines


# Separate ngspice runs of one sample draw a device's mismatch differently, so every block is
# one instance in this one deck, and all analyses run on that draw.
def deck(header, netlist, root, vdd):
    first = swap_case("a")
    lines = ["Katri model bench: string, tap matrix, buffers, core and pulse generator of one sample",
             f".include {header}",
             f".include {netlist}",
             f".include {root}/netlist/katri_pulsegen.spice",
             "",
             "* SUPPLIES AND BIAS",
             "vdda VDDA 0 {vdd}",
             "vssa VSSA 0 0",
             "ven en_src 0 {vdd}",
             f"ren en_src en {RSRC}",
             "ibias VDDA ibias 10u",
             "xbias VDDA VSSA ibias en ib_sbuf ib_obuf ib0 ib1 ib2 ib3 katri_bias",
             "",
             "* STRING, TAP MATRIX AND STRING BUFFER",
             "vrefl t0 0 0.125",
             "vrefh t256 0 0.625",
             "xstring " + " ".join(f"t{tap}" for tap in range(257)) + " VSSA katri_string",
             "xtapsel " + " ".join(f"t{tap}" for tap in range(257)) + " "
             + " ".join(f"row{row}" for row in range(17)) + " "
             + " ".join(f"col{column}" for column in range(16)) + " va VSSA katri_tapsel",
             "xsbuf VDDA VSSA en ib_sbuf va vb katri_sbuf",
             "",
             "* CORE, PULSE GENERATOR AND OUTPUT BUFFER",
             "xcore VDDA VSSA en vb h topa topb bota botb outa outb trk selb pulse step d hclr katri_core",
             "xpg VDDA VSSA en ib0 ib1 ib2 ib3 d arm m0 m1 pulse katri_pulsegen",
             "xobuf VDDA VSSA en ib_obuf h vout katri_obuf",
             "cload vout 0 5p",
             ""]
    lines += control_sources(first, vdd)
    lines += ["", OPTIONS, ".control", "set num_threads=1", "set numdgt=12",
              "set wr_singlescale", "set wr_vecnames"]
    lines += control_script(vdd)
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def plate(side):
    return f"(v(xcore.t{side}) - v(xcore.b{side}))"


def transfer_point(label):
    """The buffers' levels at the operating point that starts a run."""
    lines = []
    for name, node in (("in", "va"), ("vb", "vb"), ("h", "h"), ("vout", "vout")):
        lines += [f"let xfer_{label}_{name} = v({node})[0]", f"print xfer_{label}_{name}"]
    return lines


def conversion_label(capacitor, tap):
    return f"conv{capacitor}{tap}"


def conversion_runs():
    return [("a", tap) for tap in IN_ROW_TAPS] + [("b", tap) for tap in ROW_CHANGE_TAPS]


def predicted_stop():
    """Where the first conversion stops: its pulse for m = 3 ends where this run's replica ramp
    crosses VT3, with the delays and logic of m = 2. The others stop where that pulse ended."""
    lines = [f"meas tran replica_{index} find v(d) at={PULSE_START + time:.5g}"
             for index, time in enumerate(RAMP_POINTS)]
    spacing = RAMP_POINTS[1] - RAMP_POINTS[0]
    lines += ["let rise_1 = replica_1 - replica_0", "let rise_2 = replica_2 - replica_1",
              f"let replica_tau = {spacing:.6g} / ln(rise_1 / rise_2)",
              "let replica_final = replica_0 + rise_1 * rise_1 / (rise_1 - rise_2)",
              "let swing = replica_final - v(xpg.vts)[0]",
              "let to_vt2 = replica_tau * ln(swing / (replica_final - v(xpg.vt2)[0]))",
              "let to_vt3 = replica_tau * ln(swing / (replica_final - v(xpg.vt3)[0]))",
              f"let conversion_stop = {STEP_AT:.6g} + cross_2_cs - {PULSE_START:.6g} + to_vt3"
              f" + width_2 - to_vt2 + {STOP_MARGIN + STOP_GUARD + STOP_ROOM:.6g}",
              "print replica_tau conversion_stop",
              "set conversion_stop = $&conversion_stop"]
    return lines


def measures(label, probes):
    lines = [f"meas tran {label}_{name} find {vector} at={time:.5g}" for name, (vector, time) in probes.items()]
    return lines + ["print " + " ".join(f"{label}_{name}" for name in probes)]


def control_script(vdd):
    # Sources change by alter between analyses, never by reset, so the circuit and its
    # mismatch draw are read once. The swap runs come first: the pulse for m = 2 that one of
    # them times sets how long every conversion must run.
    lines = ["save " + " ".join(f"v(t{tap})" for tap in range(257)) + " "
             + " ".join(f"v(xpg.{name})" for name in LADDER + COMPARATORS)
             + " v(vb) v(va) v(vout) v(h) v(d) v(pulse) v(xcore.ta) v(xcore.ba) v(xcore.tb)"
             " v(xcore.bb) v(vdda)"]

    for capacitor in ("a", "b"):
        label = f"swap{capacitor}"
        m = SWAP_PULSES[capacitor]
        lines += ["", f"* C_{capacitor.upper()} FROM S_TOP OPENING TO ITS SWAP ONTO H ABOVE, AND THE PULSE FOR M = {m}"]
        lines += alter(swap_case(capacitor), vdd)
        lines += [f"tran {STEP_SIZE} {SWAP_STOP[m]:.5g}", "rusage time"]
        if capacitor == "a":
            lines += ["* TAPS AND LADDER AT THE OPERATING POINT"]
            for tap in range(257):
                lines += [f"let tap_{tap} = v(t{tap})[0]", f"print tap_{tap}"]
            for name in LADDER:
                lines += [f"let ladder_{name} = v(xpg.{name})[0]", f"print ladder_{name}"]
            lines += ["let supply = v(vdda)[0]", "print supply"]
        lines += [f"let level = {plate(capacitor)}", f"let bottom = v(xcore.b{capacitor})"]
        probes = {"open_level": ("level", TOP_OPEN - 0.5e-9), "open_bottom": ("bottom", TOP_OPEN - 0.5e-9),
                  "close_level": ("level", BOTTOM_CLOSE - 0.5e-9), "close_bottom": ("bottom", BOTTOM_CLOSE - 0.5e-9),
                  "plate_above": ("level", SWAP_FIRST - 0.5e-9), "h_above": ("v(h)", SWAP_FIRST - 0.5e-9),
                  "read_above": ("v(h)", SWAP_FIRST + READ_DELAY)}
        lines += measures(label, probes)
        lines += ["let half = v(vdda)/2",
                  f"meas tran width_{m} trig v(pulse) val={HALF} rise=1 targ v(pulse) val={HALF} fall=1",
                  f"meas tran cross_{m}_cs when v(xpg.cs)=half rise=1",
                  f"meas tran cross_{m}_c{m} when v(xpg.c{m})=half rise=1",
                  f"print width_{m} cross_{m}_cs cross_{m}_c{m}"]
        if m == 2:
            lines += predicted_stop()
        lines.append("destroy all")

    lines += ["", LOOSE_OPTIONS]
    for capacitor in ("a", "b"):
        label = f"swap{capacitor}"
        lines += ["", f"* C_{capacitor.upper()} SWAPPED ONTO H BELOW"]
        lines += alter(below_case(capacitor), vdd)
        lines += [f"tran {STEP_SIZE} {SWAP_BELOW + READ_DELAY + 1e-9:.5g}", "rusage time",
                  f"let level = {plate(capacitor)}"]
        probes = {"plate_below": ("level", SWAP_BELOW - 0.5e-9), "h_below": ("v(h)", SWAP_BELOW - 0.5e-9),
                  "read_below": ("v(h)", SWAP_BELOW + READ_DELAY)}
        lines += measures(label, probes) + ["destroy all"]

    for capacitor, tap in conversion_runs():
        label = conversion_label(capacitor, tap)
        lines += ["", f"* M = 3 ON C_{capacitor.upper()} FROM TAP {tap}"]
        lines += alter(conversion_case(capacitor, tap), vdd)
        lines += [f"tran {STEP_SIZE} $conversion_stop", "rusage time"]
        if (capacitor, tap) == conversion_runs()[0]:
            lines += [f"meas tran pulse_end when v(pulse)={HALF} fall=1",
                      f"let conversion_stop = pulse_end + {STOP_MARGIN + STOP_GUARD + STOP_SPREAD:.6g}",
                      "set conversion_stop = $&conversion_stop"]
        lines += transfer_point(label)
        lines += [f"wrdata {label}.dat v(vb) v(xcore.t{capacitor}) v(xcore.b{capacitor}) v(pulse) v(d) "
                  + " ".join(f"v(xpg.{name})" for name in COMPARATORS), "destroy all"]
    return lines


# RESULTS

NUMBER = re.compile(r"^\s*([A-Za-z_][\w]*)\s*=\s*([-+0-9.eE]+)\s*$")


def parse(text):
    values = {}
    for line in text.splitlines():
        match = NUMBER.match(line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    return values


def need(values, name):
    if name not in values:
        raise BenchError(f"the run printed no {name}")
    value = values[name]
    if not np.isfinite(value):
        raise BenchError(f"{name} is {value}")
    return value


def waveforms(path):
    """Columns of a wrdata file by vector name."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"the run wrote no {path.name}")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise BenchError(f"{path.name} holds no waveform")
    names = lines[0].split()
    try:
        data = np.array([[float(value) for value in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise BenchError(f"{path.name} holds a value that is not a number") from None
    if data.ndim != 2 or data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise BenchError(f"{path.name} is garbled")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise BenchError(f"time does not rise in {path.name}")
    return {name.lower(): data[:, index] for index, name in enumerate(names)}


def column(wave, name, label):
    if name not in wave:
        raise BenchError(f"{label} has no {name}")
    return wave[name]


def crossing(time, wave, level, rising, after=None):
    """First time the wave passes level in the given direction, linear between points."""
    above = wave > level
    edges = np.nonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    if after is not None:
        edges = edges[time[edges + 1] > after]
    if not edges.size:
        raise BenchError(f"the wave never {'rises' if rising else 'falls'} through {level} V")
    index = edges[0]
    return float(time[index] + (level - wave[index]) * (time[index + 1] - time[index])
                 / (wave[index + 1] - wave[index]))


def at(time, wave, instant):
    if not time[0] <= instant <= time[-1]:
        raise BenchError(f"{instant * 1e9:.2f} ns lies outside the run (0 to {time[-1] * 1e9:.2f} ns)")
    return float(np.interp(instant, time, wave))


def exponential_fit(time, wave, origin, bounds):
    """wave = final - amplitude exp(-(t - origin) / tau), by least squares: (tau, final, amplitude)."""
    def solve(tau):
        decay = np.exp(-(time - origin) / tau)
        matrix = np.column_stack([np.ones_like(decay), -decay])
        solution, *_ = np.linalg.lstsq(matrix, wave, rcond=None)
        return solution, np.sum((matrix @ solution - wave) ** 2)

    best = minimize_scalar(lambda tau: solve(tau)[1], bounds=bounds, method="bounded",
                           options={"xatol": 1e-15})
    if not best.success or min(abs(best.x - bounds[0]), abs(best.x - bounds[1])) < 1e-12:
        raise BenchError(f"no time constant fits the ramp inside {bounds[0] * 1e9:g} to {bounds[1] * 1e9:g} ns")
    (final, amplitude), _ = solve(best.x)
    return float(best.x), float(final), float(amplitude)


# CONVERSIONS

def read_conversion(folder, capacitor, tap):
    """The waveforms of one conversion, with its pulse edges and the levels it holds before them."""
    label = conversion_label(capacitor, tap)
    name = f"{label}.dat"
    wave = waveforms(pathlib.Path(folder) / name)
    time = column(wave, "time", name)
    run = {"capacitor": capacitor, "tap": tap, "time": time,
           "vb": column(wave, "v(vb)", name), "pulse": column(wave, "v(pulse)", name),
           "replica": column(wave, "v(d)", name),
           "top": column(wave, f"v(xcore.t{capacitor})", name),
           "bottom": column(wave, f"v(xcore.b{capacitor})", name)}
    run["level"] = run["top"] - run["bottom"]
    run["comparators"] = {name_: column(wave, f"v(xpg.{name_})", name) for name_ in COMPARATORS}
    run["rise"] = crossing(time, run["pulse"], HALF, True, after=STEP_AT)
    run["fall"] = crossing(time, run["pulse"], HALF, False, after=run["rise"])
    if time[-1] < run["fall"] + STOP_MARGIN:
        raise BenchError(f"the run from tap {tap} on C_{capacitor.upper()} ends "
                         f"{(time[-1] - run['fall']) * 1e9:.2f} ns after its pulse, short of the "
                         f"{STOP_MARGIN * 1e9:g} ns its read needs")
    run["before"] = at(time, run["level"], FREEZE - 0.5e-9)
    run["vb_before"] = at(time, run["vb"], FREEZE - 0.5e-9)
    run["float_share"] = float_share(run)
    run["zero"] = settled(run, ZERO_READ, run["vb_before"], run["float_share"])
    return run


def float_share(run):
    """C_b / (C_X + C_b) from X's move over the tap change, while the bottom plate floats."""
    time, level, top = run["time"], run["level"], run["top"]
    moved = at(time, top, STEP_AT - 1e-9) - at(time, top, TAP_CHANGE - 0.5e-9)
    if abs(moved) < 0.5e-3:
        raise BenchError(f"X moved only {moved * 1e3:.3f} mV over the tap change from {run['tap']}")
    return (at(time, level, STEP_AT - 1e-9) - at(time, level, TAP_CHANGE - 0.5e-9)) / moved


def settled(run, instant, target, share):
    """The plate level at instant, carried to where X settles on target. With the bottom plate
    floating, the level moves by share times every move of the top plate."""
    time = run["time"]
    return at(time, run["level"], instant) + share * (target - at(time, run["top"], instant))


def replica_ramp(run, ladder, supply):
    """tau', the thresholds, the four comparator delays and the logic width of m = 3."""
    time, ramp = run["time"], run["replica"]
    base = at(time, ramp, STEP_AT - 0.5e-9)
    window = (time >= STEP_AT + REPLICA_FROM) & (time <= run["fall"])
    tau, final, _ = exponential_fit(time[window], ramp[window], STEP_AT, (10e-9, 1e-6))
    thresholds = (ladder - base) / (final - base)
    if np.any(np.diff(thresholds) <= 0) or thresholds[0] <= 0 or thresholds[-1] >= 1:
        raise BenchError(f"the ladder taps {ladder} do not lie inside the replica swing {base} to {final}")
    crossings = np.array([crossing(time, run["comparators"][name], supply / 2, True, after=STEP_AT)
                          for name in COMPARATORS])
    delays = crossings - STEP_AT - tau * np.log(1 / (1 - thresholds))
    logic = (run["fall"] - run["rise"]) - (crossings[3] - crossings[0])
    return {"tau": tau, "thresholds": thresholds, "delays": delays, "logic": logic}


def conversion_terms(run, params, tau):
    """P, the constant that S_bot's closing adds, and the residual of one conversion for m = 3,
    with the sum of squared misfits over its pulse.

    While the pulse runs the plate follows L(t) = vb(n) + c + s (f(t) + r(t)) + P (1 - f(t)) + K,
    with f and r those of a pulse that had ended at t."""
    time, vb, level = run["time"], run["vb"], run["level"]
    start, step = model.coarse_step(params, run["tap"])
    base = run["vb_before"] + (run["zero"] - run["before"])
    times = np.arange(0.0, time[-1] - run["rise"], RESIDUAL_SPACING)
    residual = (np.interp(run["rise"] + times, time, vb) - (start + step)) / step

    instants = np.arange(FIT_FROM, run["fall"] - run["rise"] - 1e-9, FIT_SPACING)
    shares = model.share_of(tau, instants)
    settle = np.array([model.charge_weighted(times, residual, tau, elapsed) for elapsed in instants])
    target = base + step * (shares + settle)
    rows = np.column_stack([1 - shares, np.ones_like(shares)])
    right = np.interp(run["rise"] + instants, time, level) - target
    solution, *_ = np.linalg.lstsq(rows, right, rcond=None)
    misfit = float(np.sum((rows @ solution - right) ** 2))
    return {"prestep": float(solution[0]), "constant": float(solution[1]), "times": times,
            "residual": residual, "misfit": misfit, "base": base, "start": start, "step": step}


def fit_capacitor(runs, params):
    """One tau for the capacitor, and P at the level of each of its conversions."""
    def misfit(tau):
        return sum(conversion_terms(run, params, tau)["misfit"] for run in runs)

    best = minimize_scalar(misfit, bounds=(20e-9, 500e-9), method="bounded", options={"xatol": 1e-14})
    if not best.success or best.x < 21e-9 or best.x > 499e-9:
        raise BenchError("no time constant fits the conversions")
    return float(best.x), [conversion_terms(run, params, best.x) for run in runs]


def injection(run, terms, tau, float_fraction):
    """J: what the plate holds once X has settled after the pulse, against the charge that the
    pulse made, less the share that X's float after the pulse adds."""
    width = run["fall"] - run["rise"]
    share = float(model.share_of(tau, width))
    settle = model.charge_weighted(terms["times"], terms["residual"], tau, width)
    charged = terms["base"] + terms["step"] * (share + settle) + terms["prestep"] * (1 - share)
    held = settled(run, run["fall"] + STOP_MARGIN, terms["start"] + terms["step"], run["float_share"])
    return held - charged - float_fraction * (1 - share) * terms["step"]


# SWAPS

def swap_terms(values, capacitor):
    """S_top's opening step, C_t / (C_X + C_t) from S_bot's closing, then eps and S_out's own
    charge from the swaps onto H above and below the plate."""
    label = f"swap{capacitor}"
    get = {name: need(values, f"{label}_{name}") for name in
           ("open_level", "open_bottom", "close_level", "close_bottom",
            "plate_above", "h_above", "read_above", "plate_below", "h_below", "read_below")}
    if get["close_bottom"] < BOTTOM_LEVEL / 2:
        raise BenchError(f"the bottom plate of C_{capacitor.upper()} was not held ({get['close_bottom']} V)")
    top_share = (get["plate_above"] - get["close_level"]) / get["close_bottom"]
    top_step = (get["close_level"] - get["open_level"]) \
        + top_share * (get["close_bottom"] - get["open_bottom"])
    above = get["h_above"] - get["plate_above"]
    below = get["h_below"] - get["plate_below"]
    if not (above > BOTTOM_LEVEL / 2 and below < -BOTTOM_LEVEL / 2):
        raise BenchError(f"H was not on both sides of C_{capacitor.upper()} ({above:.4g}, {below:.4g} V)")
    moved_above = get["read_above"] - get["plate_above"]
    moved_below = get["read_below"] - get["plate_below"]
    share = (moved_above - moved_below) / (above - below)
    offset = moved_above - share * above
    return {"top_step": top_step, "top_share": top_share, "swap_share": share, "swap_offset": offset}


# PARAMETERS

def transfer(values):
    """String and output buffer transfer from the operating point of every conversion."""
    points = np.array([[need(values, f"xfer_{conversion_label(capacitor, tap)}_{name}")
                        for name in ("in", "vb", "h", "vout")] for capacitor, tap in conversion_runs()])
    curves = []
    for name, (inputs, outputs) in (("string", (0, 1)), ("output", (2, 3))):
        order = points[np.argsort(points[:, inputs])]
        if np.any(np.diff(order[:, inputs]) <= 0) or np.any(np.diff(order[:, outputs]) <= 0):
            raise BenchError(f"the {name} buffer's transfer does not rise with its input")
        curves += [order[:, inputs], order[:, outputs]]
    return curves


def shortest(grids):
    """The time grid that ends first: every residual is known up to its end."""
    return min(grids, key=lambda grid: grid[-1])


def parameters(values, folder=None):
    taps = np.array([need(values, f"tap_{tap}") for tap in range(257)])
    supply = need(values, "supply")
    ladder = np.array([need(values, f"ladder_{name}") for name in LADDER])
    sbuf_in, sbuf_out, obuf_in, obuf_out = transfer(values)
    if folder is None:
        raise BenchError("the conversions' waveforms need the run folder")

    runs = {(capacitor, tap): read_conversion(folder, capacitor, tap) for capacitor, tap in conversion_runs()}
    ramps = [replica_ramp(run, ladder, supply) for run in runs.values()]
    logic = {3: np.mean([ramp["logic"] for ramp in ramps])}
    for m in SWAP_PULSES.values():
        logic[m] = need(values, f"width_{m}") - (need(values, f"cross_{m}_c{m}") - need(values, f"cross_{m}_cs"))

    params = model.Parameters(
        taps=taps, tau_replica=float(np.mean([ramp["tau"] for ramp in ramps])),
        thresholds=np.mean([ramp["thresholds"] for ramp in ramps], axis=0),
        delays=np.mean([ramp["delays"] for ramp in ramps], axis=0),
        logic_width=np.array([logic[m] for m in (1, 2, 3)]),
        sbuf_in=sbuf_in, sbuf_out=sbuf_out, obuf_in=obuf_in, obuf_out=obuf_out)
    for capacitor in ("a", "b"):
        for name, value in swap_terms(values, capacitor).items():
            setattr(params, f"{name}_{capacitor}", value)

    fits = {}
    for capacitor, kind, taps_of in (("a", "in_row", IN_ROW_TAPS), ("b", "row_change", ROW_CHANGE_TAPS)):
        own = [runs[(capacitor, tap)] for tap in taps_of]
        tau, terms = fit_capacitor(own, params)
        floating = float(np.mean([run["float_share"] for run in own]))
        setattr(params, f"tau_{capacitor}", tau)
        setattr(params, f"float_share_{capacitor}", floating)
        setattr(params, f"plate_levels_{capacitor}", np.array([run["vb_before"] for run in own]))
        setattr(params, f"offset_{capacitor}", np.array([run["zero"] - run["before"] for run in own]))
        setattr(params, f"prestep_{capacitor}", np.array([term["prestep"] for term in terms]))
        setattr(params, f"injection_{capacitor}",
                np.array([injection(run, term, tau, floating) for run, term in zip(own, terms)]))
        fits[kind] = (own, terms)

    # every residual on one time grid, to the end of the run that ends first
    grid = shortest([term["times"] for _, terms in fits.values() for term in terms])
    params.residual_times = grid
    for kind, (own, terms) in fits.items():
        setattr(params, f"residual_levels_{kind}", np.array([run["vb_before"] for run in own]))
        setattr(params, f"residual_{kind}", np.array([term["residual"][:len(grid)] for term in terms]))
    params.check()
    return params, supply


def simulate(folder, header, netlist, root, vdd):
    """Parameters of one corner and sample, from one ngspice run of the blocks in `folder`."""
    deck_path = folder / "model.sp"
    deck_path.write_text(deck(header, netlist, root, vdd))
    log_path = folder / "model.log"
    notes_path = folder / "model.stderr"
    with open(log_path, "w") as log, open(notes_path, "w") as notes:
        run = subprocess.run(["ngspice", "-b", str(deck_path)], stdout=log, stderr=notes, cwd=folder)
    text = log_path.read_text()
    if run.returncode != 0:
        raise BenchError(f"ngspice ended with {run.returncode}, see {log_path}")
    for line in text.splitlines() + notes_path.read_text().splitlines():
        if re.search(r"\berror\b", line, re.IGNORECASE):
            raise BenchError(f"ngspice reported: {line.strip()}")
    return parameters(parse(text), folder)


def read_run(folder):
    """Parameters from a finished run's log and waveforms, without simulating."""
    folder = pathlib.Path(folder)
    log = folder / "model.log"
    if not log.is_file():
        raise BenchError(f"no {log}")
    return parameters(parse(log.read_text()), folder)[0]


def environment():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        raise BenchError(f"{missing.args[0]} is not set: the model bench runs under signoff") from None
    return folder, header, netlist, vdd


def lsb(value):
    return np.asarray(value) / model.LSB_CAP


def cpu_seconds():
    """CPU time of this process and of the ngspice run it waited for."""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total


def report(params):
    lines = [f"tau_a_ns = {params.tau_a * 1e9:.4f}",
             f"tau_b_ns = {params.tau_b * 1e9:.4f}",
             f"tau_replica_ns = {params.tau_replica * 1e9:.4f}"]
    lines += [f"logic_{m}_ns = {params.logic_width[m - 1] * 1e9:.4f}" for m in (1, 2, 3)]
    for capacitor in ("a", "b"):
        for name in ("offset", "prestep", "injection"):
            for index, value in enumerate(lsb(getattr(params, f"{name}_{capacitor}"))):
                lines.append(f"{name}_{capacitor}{index}_lsb = {value:.4f}")
        for name in ("float_share", "top_share", "swap_share"):
            lines.append(f"{name}_{capacitor} = {getattr(params, f'{name}_{capacitor}'):.5f}")
        for name in ("top_step", "swap_offset"):
            lines.append(f"{name}_{capacitor}_lsb = {lsb(getattr(params, f'{name}_{capacitor}')):.4f}")
    return lines


def main():
    folder, header, netlist, vdd = environment()
    params, supply = simulate(folder, header, netlist, pathlib.Path.cwd(), vdd)
    dnl, inl, dnl_codes, inl_codes = model.dnl_inl(params)
    np.savez(folder / "linearity.npz", dnl=dnl_codes, inl=inl_codes)
    for line in report(params):
        print(line)
    print(f"fine_err_lsb = {model.fine_error(params, FINE_COARSE):.4f}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    print(f"dnl_lsb = {dnl:.4f}")
    print(f"inl_lsb = {inl:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, model.ModelError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
