"""Control waveforms of the agree chain from a run of the sequencer RTL on fine's inputs."""
import argparse
import pathlib
import re
import subprocess
import sys
import tempfile

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import stimulus  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent

CONTROLS = ([f"row{bit}" for bit in range(16, -1, -1)] + [f"col{bit}" for bit in range(15, -1, -1)]
            + ["topa", "topb", "bota", "botb", "outa", "outb", "trk", "selb", "step", "arm",
               "msel1", "msel0", "en", "hclr"])

# Edges as the d_cosim view makes them: adc_bridge and d_cosim delays, then the dac_bridge ramp
BRIDGE_DELAY = 20e-12
BRIDGE_RAMP = 100e-12
BRIDGE_HIGH = 1.8

# The chain drops the first 14 cycles of reset, in which every output is constant and en is
# low. Whole cycles keep each output edge on its place in the clock period.
SKIP_CYCLES = stimulus.POWER_UP - 2
SHIFT = SKIP_CYCLES * stimulus.CYCLE

STOP_MARGIN = 20e-9

# At reltol 1e-4 a 2 ns largest step left every held level within 6.7 uV of a run at 1e-5 and
# 0.25 ns at ff_hot, where 4 ns left 33 uV. At tt 1 ns and 4 ns both lay within 6.4 uV.
RELTOL = 1e-4
LARGEST_STEP = 2e-9


# SCHEDULE

def schedule(part):
    return stimulus.fine(part)


def input_events(fine):
    """Input levels at each instant they change, crossing the bridge threshold mid-ramp."""
    pins = ["RST_N", "PD", "UPD"] + [f"D{bit}" for bit in range(10)]
    levels = {pin: fine.levels(pin) for pin in pins}
    instants = sorted({time for points in levels.values() for time, _ in points})
    rows = []
    for instant in instants:
        value = {pin: stimulus.level_after(levels[pin], instant) for pin in pins}
        code = sum(value[f"D{bit}"] << bit for bit in range(10))
        crossing = instant + stimulus.RAMP / 2 if instant > 0 else 0.0
        rows.append((crossing, value["RST_N"], value["PD"], value["UPD"], code))
    return rows


def reads(part):
    """(coarse, m, instant) of each held level, on the chain's time axis."""
    return [(read["coarse"], read["m"],
             stimulus.edge_time(read["cycle"]) - 10e-9 - SHIFT)
            for read in schedule(part).reads]


def holding_capacitors(part, stimulus_file):
    """'A' or 'B' for each read of the part: the capacitor whose S_out is closed at that instant."""
    text = pathlib.Path(stimulus_file).read_text()
    levels = {}
    for name in ("outa", "outb"):
        match = re.search(rf"^vctl_{name} {name}_src 0 pwl\((.*)\)$", text, re.M)
        if not match:
            raise SystemExit(f"agree_stim: {stimulus_file} has no PWL for {name}")
        values = [float(value) for value in match.group(1).split()]
        levels[name] = (np.array(values[0::2]), np.array(values[1::2]))
    capacitors = []
    for coarse, m, instant in reads(part):
        closed = [name for name, (times, volts) in levels.items()
                  if np.interp(instant, times, volts) > BRIDGE_HIGH / 2]
        if len(closed) != 1:
            raise SystemExit(f"agree_stim: at the read of {4 * coarse + m} S_out is closed on "
                             f"{closed or 'neither capacitor'}")
        capacitors.append(closed[0][-1].upper())
    return capacitors


def stop_time(part):
    return max(instant for _, _, instant in reads(part)) + STOP_MARGIN


# RTL RUN

def run_rtl(part, work):
    fine = schedule(part)
    events = work / f"inputs_part{part}.txt"
    events.write_text("".join(f"{time * 1e9:.4f} {rst_n} {pd} {upd} {code}\n"
                              for time, rst_n, pd, upd, code in input_events(fine)))
    program = work / "agree_tb.vvp"
    if not program.exists():
        subprocess.run(["iverilog", "-g2012", "-o", str(program), "-s", "agree_tb",
                        str(ROOT / "rtl/katri_seq.sv"), str(ROOT / "benches/agree_tb.sv")],
                       check=True)
    stop_ns = (stop_time(part) + SHIFT) * 1e9
    result = subprocess.run(["vvp", "-n", str(program), f"+events={events}", f"+stop={stop_ns:.3f}"],
                            check=True, capture_output=True, text=True)
    return parse(result.stdout, stop_ns)


def parse(text, stop_ns):
    """Output levels by time, the last line of each time step kept."""
    changes = {}
    finished = False
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "end":
            finished = True
            continue
        bits = "".join(fields[1:])
        if len(fields) != 16 or len(bits) != len(CONTROLS):
            raise SystemExit(f"agree_stim: unexpected RTL line {line!r}")
        changes[int(fields[0]) * 1e-12] = bits
    if not finished:
        raise SystemExit(f"agree_stim: the RTL run stopped before {stop_ns:.0f} ns")
    return sorted(changes.items())


# PWL

def waveforms(changes):
    """Per control, (instant, level) on the chain's time axis, starting at 0."""
    start = [bits for time, bits in changes if time <= SHIFT]
    if not start:
        raise SystemExit("agree_stim: no RTL output at the start of the chain's run")
    levels = start[-1]
    if any(bit not in "01" for bit in levels):
        raise SystemExit(f"agree_stim: unknown RTL outputs at {SHIFT * 1e9:.1f} ns: {levels}")
    # Only the unknown levels before the first clock edge may differ in the dropped cycles.
    for time, bits in changes:
        if time <= SHIFT and bits != levels and all(bit in "01" for bit in bits):
            raise SystemExit(f"agree_stim: outputs change at {time * 1e9:.2f} ns, in the dropped cycles")
    points = {name: [(0.0, int(levels[index]))] for index, name in enumerate(CONTROLS)}
    for time, bits in changes:
        if time <= SHIFT:
            continue
        if any(bit not in "01" for bit in bits):
            raise SystemExit(f"agree_stim: unknown RTL outputs at {time * 1e9:.2f} ns: {bits}")
        for index, name in enumerate(CONTROLS):
            if int(bits[index]) != points[name][-1][1]:
                points[name].append((time - SHIFT, int(bits[index])))
    return points


def pwl(points):
    text = [f"0 {points[0][1] * BRIDGE_HIGH:g}"]
    for (_, before), (time, level) in zip(points, points[1:]):
        start = time + BRIDGE_DELAY
        text.append(f"{start:.6e} {before * BRIDGE_HIGH:g}")
        text.append(f"{start + BRIDGE_RAMP:.6e} {level * BRIDGE_HIGH:g}")
    return " ".join(text)


def spice(part, changes):
    points = waveforms(changes)
    lines = [f"* generated by benches/agree_stim.py from rtl/katri_seq.sv on stimulus.fine({part}); "
             "do not edit",
             f".tran 0.5n {stop_time(part):.6e} 0 {LARGEST_STEP:g}"]
    for name in CONTROLS:
        text = pwl(points[name])
        lines.append(f"vctl_{name} {name}_src 0 pwl({text})")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/agree")
    parser.add_argument("--parts", type=int, nargs="*",
                        default=list(range(1, stimulus.FINE_PARTS + 1)))
    args = parser.parse_args()
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(prefix="agree_stim_") as scratch:
        work = pathlib.Path(scratch)
        for part in args.parts:
            changes = run_rtl(part, work)
            (out / f"agree_part{part}.spice").write_text(spice(part, changes))


if __name__ == "__main__":
    main()
