"""Fine steps of the core-level chain, and of the model where it is built, for one part."""
import argparse
import importlib.util
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import agree_stim  # noqa: E402
import measure  # noqa: E402
from measure import LSB_CAP, MeasureError  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
MODEL_BENCH = ROOT / "model/bench.py"
KIT_CELLS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
    "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
DRIVER = "sky130_fd_sc_hd__buf_2"

CONTROL_PORTS = " ".join(f"{name}_src" for name in
                         [f"row{bit}" for bit in range(17)] + [f"col{bit}" for bit in range(16)]
                         + ["topa", "topb", "bota", "botb", "outa", "outb", "trk", "selb", "step",
                            "arm", "msel0", "msel1", "en", "hclr"])

DECK = """Katri core-level chain: held levels of H at the four coarse codes of fine part {part}
.include {header}
.include {netlist}
.include {driver}
.include {root}/netlist/katri_pulsegen.spice
.include {root}/netlist/katri_chain.spice
.include {stimulus}

* INTEGRATION
* Gear, as in every bench that holds katri_plogic (doc/failures/katri_plogic-trapezoidal-latch-flip.md)
.option method=gear

* SUPPLIES
vdda vdda 0 {{vdd}}
vddd vddd 0 {{vdd}}
vssa vssa 0 0
vssd vssd 0 0

* STRING REFERENCES THROUGH THEIR SOURCE RESISTANCE
vrefl vrefl_src 0 0.125
rrefl vrefl_src vrefl 50
vrefh vrefh_src 0 0.625
rrefh vrefh_src vrefh 50

* REFERENCE CURRENT
vbench vbench 0 {{vdd}}
iref iref 0 10u
xmref iref iref vbench vbench sky130_fd_pr__pfet_01v8 L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0
xmout ibias iref vbench vbench sky130_fd_pr__pfet_01v8 L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0

* CHAIN
xchain vdda vssa vddd vssd vrefl vrefh ibias h {controls} katri_chain

.control
set num_threads=1
save v(h)
run
rusage time tranpoints traniter
set wr_singlescale
set wr_vecnames
wrdata agree.dat v(h)
.endc
.end
"""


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


def simulate(part, directory):
    stimulus = ROOT / f"build/agree/agree_part{part}.spice"
    if not stimulus.is_file():
        raise MeasureError(f"no {stimulus.relative_to(ROOT)}: run make stimuli")
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        raise MeasureError(f"{error.args[0]} is not set: agree runs under signoff") from None
    deck = directory / "agree.sp"
    deck.write_text(DECK.format(part=part, header=header, netlist=netlist, root=ROOT,
                                driver=driver_cell(directory), stimulus=stimulus,
                                controls=CONTROL_PORTS))
    log = directory / "agree.log"
    with log.open("w") as output:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=directory, stdout=output,
                                stderr=subprocess.STDOUT)
    text = log.read_text()
    if result.returncode != 0 or re.search(r"^\s*Error|aborted|doAnalyses", text, re.M | re.I):
        raise MeasureError(f"ngspice failed on {deck} (exit {result.returncode}, see {log})")
    usage = re.search(r"Total analysis time \(seconds\) = ([\d.eE+-]+)", text)
    if usage:
        print(f"chain simulation: {float(usage.group(1)):.1f} CPU-s for "
              f"{agree_stim.stop_time(part) * 1e6:.2f} us")
    return directory / "agree.dat"


# TRANSISTOR SIDE

def chain_steps(part, directory):
    """Held levels (V) and fine steps (LSB) of the chain, by coarse code, for one part.

    Reads the .dat file that a run of this part left in `directory`.
    """
    time, columns = measure.load(directory / "agree.dat")
    held = measure.column(columns, "v(h)")
    levels = {}
    for coarse, m, instant in agree_stim.reads(part):
        levels.setdefault(coarse, [None] * 5)[m] = measure.value_at(time, held, instant)
    steps = {}
    for coarse, volts in levels.items():
        if None in volts:
            raise MeasureError(f"coarse code {coarse} lacks a conversion")
        steps[coarse] = [(volts[m] - volts[m - 1]) / LSB_CAP for m in range(1, 5)]
    return levels, steps


def fine_error(steps):
    """Largest fine step against a quarter of its coarse step, as fine.err_lsb."""
    return max(abs(step - sum(four) / 4) for four in steps.values() for step in four)


# MODEL SIDE

def load_model_bench():
    """model/bench.py as a module, which brings model/katri_model.py with it."""
    if not MODEL_BENCH.is_file():
        raise MeasureError(f"no {MODEL_BENCH.relative_to(ROOT)}")
    spec = importlib.util.spec_from_file_location("katri_model_bench", MODEL_BENCH)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def model_steps(part, directory):
    """Fine steps (LSB) of the Python model by coarse code, each level on the capacitor that
    holds it at its read, with the parameters of this corner and sample from the model's deck."""
    model_bench = load_model_bench()
    try:
        folder, header, netlist, vdd = model_bench.environment()
        params, _ = model_bench.simulate(directory, header, netlist, ROOT, vdd)
    except (model_bench.BenchError, model_bench.model.ModelError) as error:
        raise MeasureError(f"model: {error}") from None
    stimulus_file = ROOT / f"build/agree/agree_part{part}.spice"
    capacitors = agree_stim.holding_capacitors(part, stimulus_file)
    levels = {}
    for (coarse, m, _), capacitor in zip(agree_stim.reads(part), capacitors):
        code = 4 * coarse + m
        levels.setdefault(coarse, [None] * 5)[m] = model_bench.model.update_level(params, code, capacitor)
    return {coarse: [(volts[m] - volts[m - 1]) / LSB_CAP for m in range(1, 5)]
            for coarse, volts in levels.items()}


def agreement(model, chain):
    """Largest difference between a model step and the chain's, in LSB."""
    if sorted(model) != sorted(chain):
        raise MeasureError(f"the model has coarse codes {sorted(model)}, the chain {sorted(chain)}")
    return max(abs(model[coarse][index] - chain[coarse][index])
               for coarse in chain for index in range(4))


# MAIN

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--read-only", action="store_true",
                        help="read the .dat file of an earlier run in --dir")
    args = parser.parse_args(argv)
    directory = pathlib.Path(args.dir).resolve()
    try:
        part = measure.fine_part()
        if not args.read_only:
            simulate(part, directory)
        levels, steps = chain_steps(part, directory)
        model = None if args.read_only else model_steps(part, directory)
        worst = None if model is None else agreement(model, steps)
    except MeasureError as error:
        print(f"agree: {error}", file=sys.stderr)
        return 1

    print("coarse  m  held (V)   step (LSB)  model step (LSB)")
    for coarse, volts in levels.items():
        for m, volt in enumerate(volts):
            step = f"{steps[coarse][m - 1]:9.4f}" if m else ""
            other = f"{model[coarse][m - 1]:9.4f}" if m and model else ""
            print(f"{coarse:6d}  {m}  {volt:.6f}  {step}  {other}")
    print(f"chain_err_lsb = {fine_error(steps):.6g}")
    if worst is not None:
        print(f"err_lsb = {worst:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
