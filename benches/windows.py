"""Conversion windows of the core-level chain: the held level of H at every fine read of a part."""
import collections
import math
import os
import pathlib
import re
import resource
import subprocess
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import agree_stim  # noqa: E402
import measure  # noqa: E402
import stimulus  # noqa: E402
from measure import MeasureError  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
KIT_CELLS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
    "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
DRIVER = "sky130_fd_sc_hd__buf_2"

VREFL = 0.125
VREFH = 0.625

# A window opens in cycle 22, 6 ns before TRK opens, and closes at its read, 52.5 ns after S_out
# closes. Nothing switches between its operating point and TRK, so an earlier start only adds
# time points. The run goes on a little past the read so that the read is interpolated.
START_CYCLE = 22.9
READ_MARGIN = 2e-9

# CONTROL DRIVERS
# The kit's buf_2 with no load of its own, as benches/driver_edge.py measures it (signoff sim
# benches/checks.toml driver_edge --corner CORNER). Delays run from the bridge's mid-ramp to half
# of VDDD, edges from 10 to 90 %, and the resistances are those of the output resting high and
# low. The chain's line loads add their own RC to these.
Drive = collections.namedtuple("Drive", "delay_rise delay_fall rise fall r_up r_down")
DRIVES = {
    "tt": Drive(65.7e-12, 96.7e-12, 17.7e-12, 18.7e-12, 2138, 712),
    "ss_cold": Drive(79.6e-12, 146.0e-12, 20.1e-12, 25.8e-12, 2641, 703),
    "ss_hot": Drive(81.8e-12, 121.1e-12, 23.3e-12, 24.2e-12, 2659, 1082),
    "ff_hot": Drive(56.5e-12, 72.7e-12, 18.5e-12, 16.8e-12, 1785, 712),
}

# The operating point holds the idle plate through this conductance and releases it at t > 0
FORCE_SIEMENS = 1e-2

PLATES = {"A": "xchain.xcore.ta", "B": "xchain.xcore.tb"}

SELECTS = [f"row{bit}" for bit in range(17)] + [f"col{bit}" for bit in range(16)]
HELD = ["msel0", "msel1", "en", "hclr"]     # static through every window
DRIVEN = SELECTS + HELD                     # a source and resistance in place of the kit cell

CONTROL_PORTS = " ".join(f"{name}_src" for name in
                         SELECTS + ["topa", "topb", "bota", "botb", "outa", "outb", "trk", "selb",
                                    "step", "arm", "msel0", "msel1", "en", "hclr"])

CIRCUIT = """Katri core-level chain: {title}
.include {header}
.include {netlist}
.include {driver}
.include {root}/netlist/katri_pulsegen.spice
.include {root}/netlist/katri_chain.spice

* INTEGRATION
* Gear, as in every bench that holds katri_plogic (doc/failures/katri_plogic-trapezoidal-latch-flip.md)
.option method=gear
* At the default reltol of 1e-3 Newton stops 0.4 mV from the solution on a 0.4 V plate, and a
* held level came out up to 100 uV (0.2 LSB) off at any largest step. At 1e-4 every level lies
* within 6.4 uV of a run at 1e-5 and 0.25 ns (doc/agree.md).
.option reltol={reltol:g}

* SUPPLIES
vdda vdda 0 {{vdd}}
vddd vddd 0 {{vdd}}
vssa vssa 0 0
vssd vssd 0 0

* STRING REFERENCES THROUGH THEIR SOURCE RESISTANCE
vrefl vrefl_src 0 {vrefl}
rrefl vrefl_src vrefl 50
vrefh vrefh_src 0 {vrefh}
rrefh vrefh_src vrefh 50

* REFERENCE CURRENT
vbench vbench 0 {{vdd}}
iref iref 0 10u
xmref iref iref vbench vbench sky130_fd_pr__pfet_01v8 L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0
xmout ibias iref vbench vbench sky130_fd_pr__pfet_01v8 L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0

* CHAIN
xchain vdda vssa vddd vssd vrefl vrefh ibias h {controls} katri_chain r_drive={r_drive:.0f}
"""

WINDOWS = """
* OPERATING POINTS
* Plain Newton does not converge on the chain, so gmin stepping starts at once. That saves a
* quarter of each operating point's iterations and moves no level.
.option noopiter

* CONTROLS, SET FOR EACH WINDOW BY ALTER
{sources}

* IDLE PLATE
* The idle top plate floats at the window's start. These sources hold it at its level for the
* operating point only, like .ic, and carry no current and no conductance once t > 0.
{forces}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(h)
{windows}
.endc
.end
"""


def circuit(title, directory, drive):
    """The chain with its supplies, references and bias, as every deck of it begins."""
    header, netlist = signoff_files()
    return CIRCUIT.format(title=title, header=header, netlist=netlist, root=ROOT,
                          reltol=agree_stim.RELTOL,
                          driver=driver_cell(directory), controls=CONTROL_PORTS, vrefl=VREFL,
                          vrefh=VREFH, r_drive=drive_resistance(drive))


# DRIVERS

def corner_drive():
    """The corner's driver and VDDD, from the corner that signoff names."""
    corner = os.environ.get("SIGNOFF_CORNER")
    if corner not in DRIVES:
        raise MeasureError(f"no driver figures for corner {corner!r} (have {', '.join(DRIVES)})")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise MeasureError("SIGNOFF_VDD is not set to a number: the chain runs under signoff") from None
    return DRIVES[corner], vdd


def drive_resistance(drive):
    return (drive.r_up + drive.r_down) / 2


def driven(wave, drive, vdd):
    """A bridge PWL (0 or BRIDGE_HIGH, a ramp for each change) as the driver's source gives it:
    each edge moved by the cell's delay, with the cell's own edge, at VDDD."""
    times, volts = wave
    high = agree_stim.BRIDGE_HIGH
    if len(times) % 2 != 1 or any(volt not in (0.0, high) for volt in volts) \
            or np.any(np.diff(times) <= 0):
        raise MeasureError(f"not a bridge waveform: {len(times)} points, levels {sorted(set(volts))}")

    # Rising and falling edges take the mean of the two delays and of the two edges, so edges
    # that the sequencer makes at one instant keep one pair of breakpoints.
    delay = (drive.delay_rise + drive.delay_fall) / 2
    ramp = (drive.rise + drive.fall) / 2 / 0.8
    points = [(0.0, volts[0] / high * vdd)]
    level = volts[0]
    for begin, end, before, after in zip(times[1::2], times[2::2], volts[1::2], volts[2::2]):
        if before != level or before == after:
            raise MeasureError(f"not a bridge edge at {begin:.4e} s: {before:g} V to {after:g} V")
        start = (begin + end) / 2 + delay - ramp / 2
        if start <= points[-1][0]:
            raise MeasureError(f"edges overlap at {begin:.4e} s")
        points += [(start, before / high * vdd), (start + ramp, after / high * vdd)]
        level = after
    return np.array([time for time, _ in points]), np.array([volt for _, volt in points])


# WINDOWS

def control_waves(path):
    """(times, volts) of every control, from the chain's full-length PWL file."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"no {path}: run make stimuli")
    text = path.read_text()
    waves = {}
    for name in agree_stim.CONTROLS:
        match = re.search(rf"^vctl_{name} {name}_src 0 pwl\((.*)\)$", text, re.M)
        if not match:
            raise MeasureError(f"{path} has no PWL for {name}")
        values = [float(value) for value in match.group(1).split()]
        waves[name] = (np.array(values[0::2]), np.array(values[1::2]))
    return waves


def level(wave, instant):
    times, volts = wave
    return float(np.interp(instant, times, volts))


def cut(wave, start, stop):
    """The PWL points of one window, on its own time axis from 0."""
    times, volts = wave
    inside = (times > start) & (times <= stop)
    return [(0.0, level(wave, start))] + [(time - start, volt) for time, volt in
                                            zip(times[inside], volts[inside])]


def held_level(code):
    return VREFL + (VREFH - VREFL) * code / 1024


def windows(part, waves):
    """One dict for each read of the part: its times, its capacitors and its idle plate."""
    schedule = stimulus.fine(part)
    high = agree_stim.BRIDGE_HIGH / 2
    result = []
    for read, (coarse, m, instant) in zip(schedule.reads, agree_stim.reads(part)):
        start = stimulus.edge_time(read["strobe"] + START_CYCLE) - agree_stim.SHIFT
        stop = instant + READ_MARGIN
        levels = {name: level(wave, start) > high for name, wave in waves.items()}
        converting = [side for side in "AB" if levels[f"top{side.lower()}"]]
        if len(converting) != 1 or not levels["trk"] or levels["arm"]:
            raise MeasureError(f"code {read['code']}: at the window's start S_top is closed on "
                               f"{converting or 'neither capacitor'}, trk {levels['trk']}, "
                               f"arm {levels['arm']}")
        for name in HELD:
            times = waves[name][0]
            if np.any((times > start) & (times < stop)):
                raise MeasureError(f"code {read['code']}: {name} switches inside the window")
        idle = "B" if converting == ["A"] else "A"
        previous = [code for cycle, code in schedule.writes if cycle < read["strobe"]]
        result.append({"code": read["code"], "coarse": coarse, "m": m, "start": start,
                       "read": instant - start, "stop": stop - start, "converting": converting[0],
                       "idle": idle, "idle_level": held_level(previous[-1])})
    return result


def control_sources(waves, drive, vdd):
    """The source of every control: the bridge's own for a kit cell, the cell's edges for the rest."""
    return {name: driven(wave, drive, vdd) if name in DRIVEN else wave
            for name, wave in waves.items()}


def sources(window, waves, drive, vdd):
    """The source of every control over one window, on the window's time axis."""
    return {name: cut(wave, window["start"], window["start"] + window["stop"])
            for name, wave in control_sources(waves, drive, vdd).items()}


# DECK

def pwl(points):
    return " ".join(f"{time:.9e} {volt:g}" for time, volt in points)


def window_script(index, window, controls):
    lines = [f"* WINDOW {index}: CODE {window['code']} ON C_{window['converting']}"]
    lines += [f"alter @vctl_{name}[pwl] = [ {pwl(points)} ]" for name, points in controls.items()]
    for side in "AB":
        held = window["idle"] == side
        lines.append(f"alter @vforce_{side.lower()}[dc] = {int(held)}")
        if held:
            lines.append(f"alter @vlevel_{side.lower()}[dc] = {window['idle_level']:.6f}")
    lines += [f"tran 0.5n {window['stop']:.6e} 0 {agree_stim.LARGEST_STEP:g}",
              "rusage time",
              f"wrdata {data_name(index)} v(h)",
              "destroy all"]
    return lines


def data_name(index):
    return f"window{index:02d}.dat"


def deck(part, directory, cut_windows, waves, drive, vdd):
    controls = [sources(window, waves, drive, vdd) for window in cut_windows]
    first = "\n".join(f"vctl_{name} {name}_src 0 pwl({pwl(points)})"
                      for name, points in controls[0].items())
    forces = []
    for side, node in PLATES.items():
        lower = side.lower()
        forces += [f"vforce_{lower} force_{lower} 0 0",
                   f"vlevel_{lower} level_{lower} 0 {held_level(0):.6f}",
                   f"bforce_{lower} {node} 0 i = {FORCE_SIEMENS:g} * (1 - u(time)) * v(force_{lower})"
                   f" * (v({node}) - v(level_{lower}))"]
    script = []
    for index, (window, window_controls) in enumerate(zip(cut_windows, controls), start=1):
        script += window_script(index, window, window_controls)
    return (circuit(f"conversion windows of fine part {part}", directory, drive)
            + WINDOWS.format(sources=first, forces="\n".join(forces), windows="\n".join(script)))


# SIMULATION

def driver_cell(directory):
    """The kit's output buffer as SPICE, copied from the kit's library into the run folder."""
    if not KIT_CELLS.is_file():
        raise MeasureError(f"no kit cell library {KIT_CELLS}")
    match = re.search(rf"^\.subckt {DRIVER} .*?^\.ends", KIT_CELLS.read_text(), re.M | re.S)
    if not match:
        raise MeasureError(f"{KIT_CELLS} holds no {DRIVER}")
    path = directory / f"{DRIVER}.spice"
    path.write_text(match.group(0) + "\n")
    return path


def signoff_files():
    try:
        return os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        raise MeasureError(f"{error.args[0]} is not set: the chain runs under signoff") from None


def stimulus_file(part):
    return ROOT / f"build/agree/agree_part{part}.spice"


def run_ngspice(deck_path, log):
    """ngspice on one deck; returns the CPU seconds of the process and its log text."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with log.open("w") as output:
        result = subprocess.run(["ngspice", "-b", str(deck_path)], cwd=deck_path.parent,
                                stdout=output, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    text = log.read_text()
    if result.returncode != 0 or re.search(r"^\s*Error|aborted|doAnalyses|Transient op",
                                           text, re.M | re.I):
        raise MeasureError(f"ngspice failed on {deck_path} (exit {result.returncode}, see {log})")
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return cpu, text


def analysis_time(text, analyses):
    """ngspice's analysis time after the last of a number of analyses, which it counts in sum."""
    times = [float(value) for value in
             re.findall(r"Total analysis time \(seconds\) = ([\d.eE+-]+)", text)]
    if len(times) != analyses:
        raise MeasureError(f"{len(times)} of {analyses} analyses ran")
    return times[-1]


def simulate(part, directory):
    """Runs every window of the part in one ngspice process and prints its cost."""
    drive, vdd = corner_drive()
    waves = control_waves(stimulus_file(part))
    cut_windows = windows(part, waves)
    for index in range(1, len(cut_windows) + 1):
        (directory / data_name(index)).unlink(missing_ok=True)
    deck_path = directory / "windows.sp"
    deck_path.write_text(deck(part, directory, cut_windows, waves, drive, vdd))
    cpu, text = run_ngspice(deck_path, directory / "windows.log")
    simulated = sum(window["stop"] for window in cut_windows)
    print(f"chain simulation: {analysis_time(text, len(cut_windows)):.1f} CPU-s for "
          f"{simulated * 1e6:.2f} us in {len(cut_windows)} windows, {cpu:.1f} CPU-s for the "
          "whole process")
    return cut_windows


def held_levels(part, directory):
    """Level of H at each read of the part, in read order, from the run in `directory`."""
    cut_windows = windows(part, control_waves(stimulus_file(part)))
    volts = []
    for index, window in enumerate(cut_windows, start=1):
        time, columns = measure.load(directory / data_name(index))
        volts.append(measure.value_at(time, measure.column(columns, "v(h)"), window["read"]))
    return volts


# LEVELS TABLE
# fine leaves its held levels in its run folder as a small table, which the datasheet's plot reads

LEVELS = "levels.csv"
LEVELS_HEADER = "coarse,m,code,held_v"


def write_levels(directory, part, volts):
    reads = stimulus.fine(part).reads
    if len(volts) != len(reads):
        raise MeasureError(f"{len(volts)} levels for the {len(reads)} reads of part {part}")
    lines = [LEVELS_HEADER] + [f"{read['coarse']},{read['m']},{read['code']},{volt:.9f}"
                               for read, volt in zip(reads, volts)]
    (pathlib.Path(directory) / LEVELS).write_text("\n".join(lines) + "\n")


def read_levels(path, part):
    """Held levels in read order from a table of write_levels, checked against the part's reads."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"no levels table {path}")
    lines = path.read_text().splitlines()
    if not lines or lines[0].strip() != LEVELS_HEADER:
        raise MeasureError(f"{path} does not begin with {LEVELS_HEADER}")
    reads = stimulus.fine(part).reads
    if len(lines) - 1 != len(reads):
        raise MeasureError(f"{path} holds {len(lines) - 1} levels, part {part} reads {len(reads)}")
    volts = []
    for number, (line, read) in enumerate(zip(lines[1:], reads), start=2):
        fields = line.split(",")
        try:
            if len(fields) != 4:
                raise ValueError(f"{len(fields)} fields, not 4")
            coarse, m, code, volt = int(fields[0]), int(fields[1]), int(fields[2]), float(fields[3])
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from None
        if (coarse, m, code) != (read["coarse"], read["m"], read["code"]):
            raise MeasureError(f"{path}:{number}: code {code} where part {part} reads {read['code']}")
        if not math.isfinite(volt):
            raise MeasureError(f"{path}:{number}: level {fields[3]} is not finite")
        volts.append(volt)
    return volts


# FIGURES

def levels_by_coarse(part, volts):
    """The five held levels of each coarse code, m = 0 to 4."""
    levels = {}
    for read, volt in zip(stimulus.fine(part).reads, volts):
        levels.setdefault(read["coarse"], [None] * 5)[read["m"]] = volt
    for coarse, five in levels.items():
        if None in five:
            raise MeasureError(f"coarse code {coarse} lacks a conversion")
    return levels


def fine_error(part, volts):
    """The statistic of fine.err_lsb on the levels of one part, in read order."""
    return measure.fine_error(stimulus.fine(part).reads, volts, measure.LSB_CAP)
