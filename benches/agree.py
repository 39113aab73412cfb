"""Fine steps of the core-level chain, and of the model where it is built, for one part."""
import argparse
import importlib.util
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import agree_stim  # noqa: E402
import measure  # noqa: E402
import windows  # noqa: E402
from measure import LSB_CAP, MeasureError  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
MODEL_BENCH = ROOT / "model/bench.py"


# TRANSISTOR SIDE

def chain_steps(part, volts):
    """Held levels (V) and fine steps (LSB) of the chain by coarse code, from its levels in read order."""
    levels = windows.levels_by_coarse(part, volts)
    steps = {coarse: [(volts[m] - volts[m - 1]) / LSB_CAP for m in range(1, 5)]
             for coarse, volts in levels.items()}
    return levels, steps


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
                        help="read the window files of an earlier run in --dir")
    args = parser.parse_args(argv)
    directory = pathlib.Path(args.dir).resolve()
    try:
        part = measure.fine_part()
        if not args.read_only:
            windows.simulate(part, directory)
        volts = windows.held_levels(part, directory)
        levels, steps = chain_steps(part, volts)
        chain_error = windows.fine_error(part, volts)
        model = None if args.read_only else model_steps(part, directory)
        worst = None if model is None else agreement(model, steps)
    except MeasureError as error:
        print(f"agree: {error}", file=sys.stderr)
        return 1

    print("coarse  m  held (V)   step (LSB)  model step (LSB)")
    for coarse, five in levels.items():
        for m, volt in enumerate(five):
            step = f"{steps[coarse][m - 1]:9.4f}" if m else ""
            other = f"{model[coarse][m - 1]:9.4f}" if m and model else ""
            print(f"{coarse:6d}  {m}  {volt:.6f}  {step}  {other}")
    print(f"chain_err_lsb = {chain_error:.6g}")
    if worst is not None:
        print(f"err_lsb = {worst:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
