"""Delay, edges and output resistance of the kit's buf_2 as the sequencer's control driver, at one corner."""
import argparse
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import agree_stim  # noqa: E402
import measure  # noqa: E402
import windows  # noqa: E402
from measure import MeasureError  # noqa: E402

# Input edges as the dac_bridge gives them, output current steps once the output rests
RISE_AT = 10e-9
FALL_AT = 30e-9
PULL_OUT = (20e-9, 25e-9)
PUSH_IN = (40e-9, 45e-9)
STOP = 50e-9
TEST_CURRENT = 20e-6

DECK = """Kit buf_2 on the sequencer's bridge edges: delay, edges and output resistance
.include {header}
.include {driver}

vddd vddd 0 {{vdd}}
vin in 0 pwl(0 0 {rise_start:.6e} 0 {rise_end:.6e} {high:g} {fall_start:.6e} {high:g} {fall_end:.6e} 0)
xdrv in 0 0 vddd vddd out {cell}

* A current step at each resting level gives the output resistance
itest out 0 pwl(0 0 {pull_start:.6e} 0 {pull_start_end:.6e} {current:g} {pull_stop:.6e} {current:g}
+ {pull_stop_end:.6e} 0 {push_start:.6e} 0 {push_start_end:.6e} {minus:g} {push_stop:.6e} {minus:g}
+ {push_stop_end:.6e} 0)

.option method=gear
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(in) v(out)
tran 1p {stop:.6e} 0 2p
rusage time
wrdata driver_edge.dat v(in) v(out)
.endc
.end
"""


def deck(header, driver):
    ramp = agree_stim.BRIDGE_RAMP
    start = agree_stim.BRIDGE_DELAY
    edge = 10e-12
    return DECK.format(header=header, driver=driver, cell=windows.DRIVER, high=agree_stim.BRIDGE_HIGH,
                       rise_start=RISE_AT + start, rise_end=RISE_AT + start + ramp,
                       fall_start=FALL_AT + start, fall_end=FALL_AT + start + ramp,
                       pull_start=PULL_OUT[0], pull_start_end=PULL_OUT[0] + edge,
                       pull_stop=PULL_OUT[1], pull_stop_end=PULL_OUT[1] + edge,
                       push_start=PUSH_IN[0], push_start_end=PUSH_IN[0] + edge,
                       push_stop=PUSH_IN[1], push_stop_end=PUSH_IN[1] + edge,
                       current=TEST_CURRENT, minus=-TEST_CURRENT, stop=STOP)


def crossing(time, wave, level, start, end):
    """First instant in [start, end] at which the wave crosses the level, interpolated."""
    inside = (time >= start) & (time <= end)
    t, v = time[inside], wave[inside] - level
    changes = np.nonzero(np.sign(v[:-1]) != np.sign(v[1:]))[0]
    if len(changes) == 0:
        raise MeasureError(f"no crossing of {level:.3f} V between {start:.3e} and {end:.3e} s")
    index = changes[0]
    return float(t[index] - v[index] * (t[index + 1] - t[index]) / (v[index + 1] - v[index]))


def figures(time, vin, vout, vdd):
    """Delays from the bridge's mid-ramp, 10 to 90 % edges and resting output resistances."""
    middle = agree_stim.BRIDGE_HIGH / 2
    rise_in = crossing(time, vin, middle, RISE_AT, FALL_AT)
    fall_in = crossing(time, vin, middle, FALL_AT, STOP)
    result = {
        "delay_rise_ps": (crossing(time, vout, vdd / 2, rise_in, FALL_AT) - rise_in) * 1e12,
        "delay_fall_ps": (crossing(time, vout, vdd / 2, fall_in, STOP) - fall_in) * 1e12,
        "rise_ps": (crossing(time, vout, 0.9 * vdd, rise_in, FALL_AT)
                    - crossing(time, vout, 0.1 * vdd, rise_in, FALL_AT)) * 1e12,
        "fall_ps": (crossing(time, vout, 0.1 * vdd, fall_in, STOP)
                    - crossing(time, vout, 0.9 * vdd, fall_in, STOP)) * 1e12,
    }
    # Each level is read just before its current step ends, against just before it starts
    settle = 0.1e-9
    high = measure.value_at(time, vout, PULL_OUT[0] - settle)
    pulled = measure.value_at(time, vout, PULL_OUT[1] - settle)
    low = measure.value_at(time, vout, PUSH_IN[0] - settle)
    pushed = measure.value_at(time, vout, PUSH_IN[1] - settle)
    result["r_up_ohm"] = (high - pulled) / TEST_CURRENT
    result["r_down_ohm"] = (pushed - low) / TEST_CURRENT
    for name, value in result.items():
        if not np.isfinite(value) or value <= 0:
            raise MeasureError(f"{name} is {value:g}")
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    directory = pathlib.Path(args.dir).resolve()
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        header, _ = windows.signoff_files()
        (directory / "driver_edge.dat").unlink(missing_ok=True)
        deck_path = directory / "driver_edge.sp"
        deck_path.write_text(deck(header, windows.driver_cell(directory)))
        windows.run_ngspice(deck_path, directory / "driver_edge.log")
        time, columns = measure.load(directory / "driver_edge.dat")
        result = figures(time, measure.column(columns, "v(in)"), measure.column(columns, "v(out)"),
                         vdd)
    except KeyError:
        print("driver_edge: SIGNOFF_VDD is not set: the bench runs under signoff", file=sys.stderr)
        return 1
    except MeasureError as error:
        print(f"driver_edge: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
