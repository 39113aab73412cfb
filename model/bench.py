#!/usr/bin/env python3
import os
import pathlib
import re
import resource
import subprocess
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import katri_model as model  # noqa: E402
from stimulus import FINE_COARSE  # noqa: E402

CYCLE = 62.5e-9
EDGE = 1e-9
RSRC = "1k"
START = 20e-9                   # freeze, tap change and step of every transient
PULSE_DELAY = 2 * CYCLE         # cycles 24 to 26
READ = PULSE_DELAY + 248e-9     # past the longest pulse, just before S_top would open at cycle 30
CONVERSION_STOP = START + READ + 5e-9
NEAR_TAP = 128                  # conversions at coarse code 128, tap 128 to 129 inside a row
ROW_FROM = 127                  # row change, tap 127 to 128
TAU_SWAP = START + 230e-9       # C_A charges before it, C_B after it
TAU_STOP = TAU_SWAP + 205e-9
TAU_STEP = 0.02
RESIDUAL_TIMES = PULSE_DELAY + np.arange(0, 61e-9, 20e-9)
RESIDUAL_END = 200e-9           # vb counts as settled this long after the tap change
ROW_CHANGE = START + READ + 10e-9
REPLICA_POINTS = (60e-9, 160e-9, 260e-9)
SHIFT_POINTS = np.linspace(-0.25, 0.25, 5)   # the transfer is smooth, and each point costs a second
CONVERSION_CODES = (0, 1, 3)
OPTIONS = ".options reltol=1e-4 vntol=1e-7 abstol=1e-12 method=gear"

LOGIC = ["topa", "topb", "bota", "botb", "step", "arm", "outa", "outb", "trk", "selb", "m0", "m1", "hclr"]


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


def case(logic=None, taps=(NEAR_TAP, ()), shift=0.0):
    """Every control source of one analysis: idle and precharging unless changed."""
    levels = {name: waveform(0) for name in LOGIC}
    for name in ("topa", "topb", "bota", "botb", "trk"):
        levels[name] = waveform(1)
    levels.update(logic or {})
    sources = {name: ("logic", wave) for name, wave in levels.items()}
    sources.update(tap_selects(*taps))
    sources["shift"] = ("volts", waveform(shift))
    return sources


def pwl(kind, points, vdd):
    scale = vdd if kind == "logic" else 1.0
    return " ".join(f"{time:.6g} {level * scale:.6g}" for time, level in points)


def tau_case():
    """C_A charges over a 20 mV step at the buffer input, then C_B over a second one. The replica
    runs with m = 3 from the first step, so its ramp and crossings come from here too.
    A tap change would be too fast a step here: R's own capacitance then makes the charge
    depart from a lumped RC, and tau of C_A read 4 % short over a row change."""
    shift = waveform(0.0, [(START, TAU_STEP), (TAU_SWAP, 2 * TAU_STEP)])
    sources = case({"topa": waveform(1, [(TAU_SWAP, 0)]),
                    "topb": waveform(1, [(START - 10e-9, 0), (TAU_SWAP + 2e-9, 1)]),
                    "step": waveform(0, [(START, 1)]), "arm": waveform(0, [(START, 1)]),
                    "m0": waveform(1), "m1": waveform(1), "trk": waveform(0)})
    sources["shift"] = ("volts", shift)
    return sources


def conversion_case(capacitor, m):
    """One conversion from a settled precharge. For m = 0 both capacitors convert at once,
    since X does not move and neither bottom plate is pulsed."""
    pulse = START + PULSE_DELAY
    logic = {"step": waveform(0, [(pulse, 1)]), "arm": waveform(0, [(pulse, 1)]),
             "m0": waveform(m & 1), "m1": waveform(m >> 1), "selb": waveform(int(capacitor == "b")),
             "trk": waveform(0)}
    converting = ("a", "b") if m == 0 else (capacitor,)
    for side in ("a", "b"):
        if side in converting:
            logic[f"bot{side}"] = waveform(1, [(START, 0)])
        else:
            logic[f"top{side}"] = waveform(0)
    if m:
        taps = (NEAR_TAP, [(START, NEAR_TAP + 1)])
    else:
        # after the read, the same run gives vb over a row change (127 to 128)
        taps = (ROW_FROM, [(ROW_CHANGE, ROW_FROM + 1)])
    return case(logic, taps)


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
    return lines


# Separate ngspice runs of one sample draw a device's mismatch differently, so every block is
# one instance in this one deck, and all analyses run on that draw.
def deck(header, netlist, root, vdd):
    first = case()
    kind, points = first["shift"]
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
             "* vshift lies between the matrix and the buffer input and sweeps the buffers' transfer.",
             "vrefl t0 0 0.125",
             "vrefh t256 0 0.625",
             "xstring " + " ".join(f"t{tap}" for tap in range(257)) + " VSSA katri_string",
             "xtapsel " + " ".join(f"t{tap}" for tap in range(257)) + " "
             + " ".join(f"row{row}" for row in range(17)) + " "
             + " ".join(f"col{column}" for column in range(16)) + " va VSSA katri_tapsel",
             f"vshift va_in va pwl({pwl(kind, points, vdd)})",
             "xsbuf VDDA VSSA en ib_sbuf va_in vb katri_sbuf",
             "",
             "* CORE, PULSE GENERATOR AND OUTPUT BUFFER",
             "xcore VDDA VSSA en vb h topa topb bota botb outa outb trk selb pulse step d hclr katri_core",
             "xpg VDDA VSSA en ib0 ib1 ib2 ib3 d arm m0 m1 pulse katri_pulsegen",
             "xobuf VDDA VSSA en ib_obuf h vout katri_obuf",
             "cload vout 0 5p",
             ""]
    lines += control_sources(first, vdd)
    lines += ["", OPTIONS, ".control", "set num_threads=1", "set numdgt=12"]
    lines += control_script(vdd)
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def residual_measures(label, change, settled):
    lines = [f"meas tran {label}_before find v(vb) at={change - 1e-9:.5g}",
             f"meas tran {label}_final find v(vb) at={settled:.5g}"]
    for index, time in enumerate(RESIDUAL_TIMES):
        lines.append(f"meas tran {label}_{index} find v(vb) at={change + time:.5g}")
    lines.append(f"print {label}_before {label}_final " + " ".join(
        f"{label}_{index}" for index in range(len(RESIDUAL_TIMES))))
    return lines


def control_script(vdd):
    # Sources change by alter between analyses, never by reset, so the circuit and its
    # mismatch draw are read once.
    lines = ["* OPERATING POINT: TAPS THROUGH THE MATRIX AND THE LADDER", "op", "rusage time"]
    for tap in range(257):
        lines += [f"let tap_{tap} = v(t{tap})", f"print tap_{tap}"]
    for name in ("vts", "vt1", "vt2", "vt3"):
        lines += [f"let ladder_{name} = v(xpg.{name})", f"print ladder_{name}"]
    lines += ["let supply = v(vdda)", "print supply"]

    lines += ["", "* BUFFER TRANSFER, H ON VB THROUGH TRK",
              f"dc vshift {SHIFT_POINTS[0]:.4f} {SHIFT_POINTS[-1]:.4f} {SHIFT_POINTS[1] - SHIFT_POINTS[0]:.4f}",
              "rusage time"]
    for index in range(len(SHIFT_POINTS)):
        for name, node in (("dcin", "va_in"), ("dcvb", "vb"), ("dcvout", "vout")):
            lines += [f"let {name}_{index} = v({node})[{index}]", f"print {name}_{index}"]

    lines += ["", "save v(vb) v(d) v(pulse) v(xcore.ta) v(xcore.ba) v(xcore.tb) v(xcore.bb) "
              "v(xpg.cs) v(xpg.c1) v(xpg.c2) v(xpg.c3) v(vdda)"]

    lines += ["", "* C_A THEN C_B THROUGH R, VB AFTER TAP CHANGES, REPLICA RAMP AND CROSSINGS"]
    lines += alter(tau_case(), vdd)
    lines += [f"tran 0.5n {TAU_STOP:.4g}", "rusage time"]
    windows = {"a": (START, TAU_SWAP - 2e-9), "b": (TAU_SWAP + 5e-9, TAU_STOP - 1e-9)}
    for capacitor, (begin, end) in windows.items():
        lines += [f"let level = v(xcore.t{capacitor}) - v(xcore.b{capacitor})",
                  "let drive = v(vb) - level",
                  f"meas tran tau{capacitor}_integral integ drive from={begin:.4g} to={end:.4g}",
                  f"meas tran tau{capacitor}_from find level at={begin:.4g}",
                  f"meas tran tau{capacitor}_to find level at={end:.4g}",
                  f"print tau{capacitor}_integral tau{capacitor}_from tau{capacitor}_to"]
    lines.append(f"meas tran rep_base find v(d) at={START - 1e-9:.4g}")
    for index, time in enumerate(REPLICA_POINTS):
        lines.append(f"meas tran rep_{index} find v(d) at={START + time:.4g}")
    lines += ["let half = v(vdda)/2"]
    for name in ("cs", "c1", "c2", "c3"):
        lines.append(f"meas tran cross_{name} when v(xpg.{name})=half rise=1")
    lines += ["meas tran width trig v(pulse) val=0.9 rise=1 targ v(pulse) val=0.9 fall=1",
              "print rep_base rep_0 rep_1 rep_2 cross_cs cross_c1 cross_c2 cross_c3 width"]

    runs = [("a", 0)] + [(capacitor, m) for capacitor in ("a", "b") for m in CONVERSION_CODES[1:]]
    for capacitor, m in runs:
        sides = ("a", "b") if m == 0 else (capacitor,)
        lines += ["", f"* CONVERSION OF M = {m} ON C_{' AND C_'.join(side.upper() for side in sides)}"]
        lines += alter(conversion_case(capacitor, m), vdd)
        stop = ROW_CHANGE + RESIDUAL_END + 5e-9 if m == 0 else CONVERSION_STOP
        lines += [f"tran 1n {stop:.4g}", "rusage time"]
        if m == 0:
            lines += residual_measures("rowchange", ROW_CHANGE, ROW_CHANGE + RESIDUAL_END)
        if (capacitor, m) == ("a", 3):
            lines += residual_measures("inrow", START, START + READ)
        if m:
            lines += ["let half = v(vdda)/2", f"meas tran conv{capacitor}{m}_end when v(pulse)=half fall=1",
                      f"print conv{capacitor}{m}_end"]
        for side in sides:
            label = f"conv{side}{m}"
            lines += [f"let level = v(xcore.t{side}) - v(xcore.b{side})",
                      f"meas tran {label}_pre find level at={START - 1e-9:.4g}",
                      f"meas tran {label}_held find level at={START + READ:.4g}",
                      f"print {label}_pre {label}_held"]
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


def replica(values):
    d0, d1, d2 = (need(values, f"rep_{index}") for index in range(3))
    spacing = REPLICA_POINTS[1] - REPLICA_POINTS[0]
    ratio = (d1 - d0) / (d2 - d1)
    if ratio <= 1:
        raise BenchError(f"the replica ramp does not settle like an RC ({d0}, {d1}, {d2})")
    tau = spacing / np.log(ratio)
    final = d0 + (d1 - d0) ** 2 / ((d1 - d0) - (d2 - d1))
    return tau, need(values, "rep_base"), final


def tau_of(values, capacitor):
    change = need(values, f"tau{capacitor}_to") - need(values, f"tau{capacitor}_from")
    if change <= 1e-3:
        raise BenchError(f"C_{capacitor.upper()} charged by only {change} V")
    return need(values, f"tau{capacitor}_integral") / change


def parameters(values):
    taps = np.array([need(values, f"tap_{tap}") for tap in range(257)])
    supply = need(values, "supply")

    shift_in = np.array([need(values, f"dcin_{index}") for index in range(len(SHIFT_POINTS))])
    shift_vb = np.array([need(values, f"dcvb_{index}") for index in range(len(SHIFT_POINTS))])
    shift_vout = np.array([need(values, f"dcvout_{index}") for index in range(len(SHIFT_POINTS))])

    tau_replica, base, final = replica(values)
    ladder = np.array([need(values, f"ladder_{name}") for name in ("vts", "vt1", "vt2", "vt3")])
    thresholds = (ladder - base) / (final - base)
    crossings = np.array([need(values, f"cross_{name}") for name in ("cs", "c1", "c2", "c3")])
    ramp = tau_replica * np.log(1 / (1 - thresholds))
    delays = (crossings - START) - ramp
    logic_width = need(values, "width") - (crossings[3] - crossings[0])

    residual = {}
    for label in ("inrow", "rowchange"):
        before = need(values, f"{label}_before")
        final_vb = need(values, f"{label}_final")
        samples = np.array([need(values, f"{label}_{index}") for index in range(len(RESIDUAL_TIMES))])
        residual[label] = np.append((samples - final_vb) / (final_vb - before), 0.0)

    params = model.Parameters(
        taps=taps, tau_a=tau_of(values, "a"), tau_b=tau_of(values, "b"), tau_replica=tau_replica,
        thresholds=thresholds, delays=delays, logic_width=logic_width,
        residual_times=np.append(RESIDUAL_TIMES, RESIDUAL_END) - PULSE_DELAY,
        residual_in_row=residual["inrow"], residual_row_change=residual["rowchange"],
        sbuf_in=shift_in, sbuf_out=shift_vb, obuf_in=shift_vb, obuf_out=shift_vout)

    # pre-step error, pulse injection and m = 0 offset of each capacitor, from its conversions
    for capacitor in ("a", "b"):
        pre = {m: need(values, f"conv{capacitor}{m}_pre") for m in CONVERSION_CODES}
        held = {m: need(values, f"conv{capacitor}{m}_held") for m in CONVERSION_CODES}
        for m in CONVERSION_CODES[1:]:
            if need(values, f"conv{capacitor}{m}_end") > START + READ - 2e-9:
                raise BenchError(f"the pulse for m = {m} on C_{capacitor.upper()} ends after the read")
        rise = {m: held[m] - pre[m] for m in CONVERSION_CODES}
        setattr(params, f"offset_{capacitor}", rise[0])
        fit_prestep(params, capacitor.upper(), rise, taps)
    params.check()
    return params, supply


def fit_prestep(params, capacitor, rise, taps):
    """P and J of the level equation from each conversion's rise over its precharge level, against m = 0.

    The m = 0 run sits one tap lower than the others, so only rises are compared."""
    step = model.string_buffer(params, taps[NEAR_TAP + 1]) - model.string_buffer(params, taps[NEAR_TAP])
    rows, right = [], []
    for m in CONVERSION_CODES[1:]:
        share = model.fraction(params, capacitor, m)
        settle = model.settling_error(params, capacitor, NEAR_TAP, m)
        rows.append([1 - share, 1.0])
        right.append(rise[m] - rise[0] - step * (share + settle))
    solution, *_ = np.linalg.lstsq(np.array(rows), np.array(right), rcond=None)
    setattr(params, f"prestep_{capacitor.lower()}", float(solution[0]))
    setattr(params, f"injection_{capacitor.lower()}", float(solution[1]))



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
    return parameters(parse(text))


def environment():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        raise BenchError(f"{missing.args[0]} is not set: the model bench runs under signoff") from None
    return folder, header, netlist, vdd


def main():
    folder, header, netlist, vdd = environment()
    params, supply = simulate(folder, header, netlist, pathlib.Path.cwd(), vdd)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    dnl, inl, dnl_codes, inl_codes = model.dnl_inl(params)
    np.savez(folder / "linearity.npz", dnl=dnl_codes, inl=inl_codes)

    print(f"tau_a_ns = {params.tau_a * 1e9:.4f}")
    print(f"tau_b_ns = {params.tau_b * 1e9:.4f}")
    print(f"tau_replica_ns = {params.tau_replica * 1e9:.4f}")
    print(f"prestep_a_lsb = {params.prestep_a / model.LSB_CAP:.4f}")
    print(f"prestep_b_lsb = {params.prestep_b / model.LSB_CAP:.4f}")
    print(f"injection_a_lsb = {params.injection_a / model.LSB_CAP:.4f}")
    print(f"injection_b_lsb = {params.injection_b / model.LSB_CAP:.4f}")
    print(f"offset_ab_lsb = {(params.offset_a - params.offset_b) / model.LSB_CAP:.4f}")
    print(f"fine_err_lsb = {model.fine_error(params, FINE_COARSE):.4f}")
    print(f"cpu_s = {cpu.ru_utime + cpu.ru_stime:.1f}")
    print(f"dnl_lsb = {dnl:.4f}")
    print(f"inl_lsb = {inl:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, model.ModelError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
