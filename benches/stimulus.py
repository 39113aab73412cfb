"""Event schedules of the whole-circuit benches, and the PWL stimulus written from them.

The measurement (benches/measure.py) imports the same schedules, so a deck and its
figures can never disagree about when a code was written or when it is read.
"""
import argparse
import pathlib

CYCLE = 62.5e-9                 # 16 MHz
EDGE = 31.25e-9                 # first rising CLK edge
RAMP = 1e-9                     # input edges
LOGIC_HIGH = 1.8                # PWL level behind each input pin's source impedance

PINS = ["RST_N", "PD", "UPD"] + [f"D{bit}" for bit in range(10)]


def edge_time(cycle):
    """Rising CLK edge that samples the inputs set up during cycle `cycle`."""
    return EDGE + cycle * CYCLE


class Schedule:
    """Input events by clock cycle, and the points a bench reads back."""

    def __init__(self, name, cycles):
        self.name = name
        self.cycles = cycles
        self.events = []        # (cycle, pin, level)
        self.reads = []         # dicts, meaning set by each bench
        self.updates = []       # update cases judged by their band
        self.writes = []        # (cycle, code)
        self.code = 0

    @property
    def stop(self):
        return self.cycles * CYCLE

    def set(self, cycle, pin, level):
        self.events.append((cycle, pin, level))

    def write(self, cycle, code):
        """UPD for one cycle with D = code, sampled at edge_time(cycle)."""
        for bit in range(10):
            self.set(cycle, f"D{bit}", (code >> bit) & 1)
        self.set(cycle, "UPD", 1)
        self.set(cycle + 1, "UPD", 0)
        self.writes.append((cycle, code))
        self.code = code

    def levels(self, pin):
        initial = {"RST_N": 0}.get(pin, 0)
        points = [(0.0, initial)]
        for cycle, name, level in sorted(self.events, key=lambda e: e[0]):
            if name == pin and level != points[-1][1]:
                points.append((cycle * CYCLE, level))
        return points

    def pwl(self, pin):
        text = []
        previous = None
        for time, level in self.levels(pin):
            if previous is None:
                text.append(f"0 {level * LOGIC_HIGH:g}")
            else:
                text.append(f"{time:.6e} {previous * LOGIC_HIGH:g}")
                text.append(f"{time + RAMP:.6e} {level * LOGIC_HIGH:g}")
            previous = level
        return " ".join(text)


POWER_UP = 16                   # reset is released after the bias has started


def release(schedule, cycle=POWER_UP):
    schedule.set(cycle, "RST_N", 1)
    return cycle


# SCHEDULES

FUNC_CODES = [1023, 0, 63, 64, 511, 512, 770, 1]


def func():
    """Codes through UPD, then an update during a pulse and power-down during a pulse."""
    slot = 42
    schedule = Schedule("func", 0)
    release(schedule)
    cycle = POWER_UP + 64
    schedule.reads.append({"code": 0, "cycle": cycle - 1, "case": "wake"})
    for code in FUNC_CODES:
        schedule.write(cycle, code)
        cycle += slot
        schedule.reads.append({"code": code, "cycle": cycle - 1, "case": "update"})

    # update arriving in the pulse window of another update (cycle 27)
    schedule.write(cycle, 701)
    schedule.write(cycle + 27, 333)
    cycle += 27 + slot
    schedule.reads.append({"code": 333, "cycle": cycle - 1, "case": "update during pulse"})

    # power-down during the pulse window, then wake-up
    schedule.write(cycle, 902)
    schedule.set(cycle + 27, "PD", 1)
    schedule.set(cycle + 43, "PD", 0)
    cycle += 43 + 56
    schedule.reads.append({"code": 902, "cycle": cycle - 1, "case": "power-down during pulse"})
    schedule.cycles = cycle + 2
    return schedule


WINDOW = 48                     # a step is settled against its value 3 us after the strobe
GAP = 4                         # cycles between one window and the next write
UPDATE_SLOT = 40                # a full-scale update has settled 2.5 us after its strobe
REFRESH_START = 154             # first refresh after power-up: conversion from edge 26, 128 cycles


def settle():
    """Full-scale steps both ways and second strobes late in a conversion, then update cases.

    The steps are in reads, the update cases in updates. Each update case is a run of strobes,
    read from just before the first to just before the next case. The step up lands at cycle 12
    of the first refresh, and the steps up and down are also the first two update cases.
    """
    schedule = Schedule("settle", 0)
    release(schedule)

    # FULL-SCALE STEPS
    def step(cycle, code, label):
        schedule.write(cycle, code)
        schedule.reads.append({"strobe": cycle, "end": cycle + WINDOW, "code": code, "case": label})

    cycle = REFRESH_START + 12
    step(cycle, 1023, "up")
    schedule.updates.append({"strobes": [cycle], "codes": [1023],
                             "case": "0 to 1023 during a refresh", "end": cycle + WINDOW + GAP})
    cycle += WINDOW + GAP
    step(cycle, 0, "down")
    schedule.updates.append({"strobes": [cycle], "codes": [0], "case": "to 0",
                             "end": cycle + WINDOW + GAP})
    cycle += WINDOW + GAP
    schedule.write(cycle, 512)
    step(cycle + 26, 1021, "up, second strobe at cycle 26")
    cycle += 26 + WINDOW + GAP
    schedule.write(cycle, 700)
    step(cycle + 28, 1, "down, second strobe at cycle 28")
    cycle += 28 + WINDOW + GAP

    # UPDATE CASES
    def case(strobes, codes, label):
        for strobe, code in zip(strobes, codes):
            schedule.write(strobe, code)
        end = strobes[-1] + UPDATE_SLOT
        schedule.updates.append({"strobes": strobes, "codes": codes, "case": label, "end": end})
        return end

    for code in (512, 1020, 1019, 0, 8):
        cycle = case([cycle], [code], f"to {code}")
    cycle = case([cycle, cycle + 6, cycle + 12], [101, 902, 203], "stream every 6 cycles")
    cycle = case([cycle, cycle + 28, cycle + 56], [51, 953, 402],
                 "stream every 28 cycles, each in the pulse window")
    schedule.cycles = cycle + 2
    return schedule


HOLD_CODES = {"hold": 513, "hold_m0": 0, "hold_m3": 1023}


def hold(name="hold"):
    """A code written by an update, then three refresh swaps."""
    schedule = Schedule(name, 0)
    release(schedule)
    strobe = POWER_UP + 16
    code = HOLD_CODES[name]
    schedule.write(strobe, code)
    settled = strobe + 127               # just before the first refresh starts
    last_swap = strobe + 3 * 128 + 31
    schedule.reads = [{"code": code, "settled": settled, "start": settled, "end": last_swap + 24}]
    schedule.cycles = last_swap + 26
    return schedule


WAKE_WINDOW = 72                # a wake is read against its value 4.5 us after the release


def wake():
    """Power-up to code 0, then power-down releases, the first onto a capacitor at 0 V."""
    schedule = Schedule("wake", 0)
    release(schedule)
    episode = POWER_UP + 80
    cases = [{"release": POWER_UP, "code": 0, "case": "power-up", "end": episode - 17}]

    # C_B has not converted yet, so the first wake converts on a capacitor at 0 V
    schedule.set(episode - 16, "PD", 1)
    schedule.write(episode - 8, 1020)
    schedule.set(episode, "PD", 0)
    cases.append({"release": episode, "code": 1020, "case": "capacitor at 0 V"})
    for code, delay in ((0, 1), (1020, 4), (0, 8)):
        episode += WAKE_WINDOW + 20
        schedule.set(episode - 16, "PD", 1)
        schedule.set(episode, "PD", 0)
        schedule.write(episode + delay, code)
        cases.append({"release": episode, "code": code, "case": f"update at cycle {delay}"})
    for case in cases[1:]:
        case["end"] = case["release"] + WAKE_WINDOW
    schedule.reads = cases
    schedule.cycles = cases[-1]["end"] + 2
    return schedule


CURRENT_RESET = 4               # the analog blocks are off under reset, so it can be short


def current():
    """Active current over one refresh period, then power-down current."""
    schedule = Schedule("current", 0)
    release(schedule, CURRENT_RESET)
    strobe = CURRENT_RESET + 16
    schedule.write(strobe, 512)

    # the update restarts the wake conversion, and refreshes follow every 128 cycles
    active_end = strobe + 128
    power_down = active_end + 1
    schedule.set(power_down, "PD", 1)
    schedule.reads = [
        {"mode": "active", "start": strobe, "end": active_end},
        {"mode": "pd", "start": power_down + 16, "end": power_down + 48},
    ]
    schedule.cycles = power_down + 50
    return schedule


FINE_COARSE = [0, 15, 40, 63, 80, 111, 127, 128, 150, 175, 191, 200, 223, 240, 250, 254]
FINE_PARTS = 4
FINE_SLOT = 34                  # cycles from one fine write to the next, its read in the last


def fine(part=None):
    """Five conversions around each coarse code of one part (4n .. 4n+4), or of all 16."""
    if part is None:
        coarse_codes = FINE_COARSE
    else:
        if part not in range(1, FINE_PARTS + 1):
            raise ValueError(f"fine part {part} is not 1 to {FINE_PARTS}")
        share = len(FINE_COARSE) // FINE_PARTS
        coarse_codes = FINE_COARSE[share * (part - 1):share * part]
    schedule = Schedule("fine", 0)
    release(schedule)
    cycle = POWER_UP + 32

    # OPENING WRITES
    # The first restarts the wake conversion and the second converts on the other capacitor, so
    # both hold a level near the first code before the first read. Part 1 starts at code 0, the
    # reset code, which only a different code written before it can convert.
    for code in (4 * coarse_codes[0] + 8, 4 * coarse_codes[0] + 4):
        schedule.write(cycle, code)
        cycle += FINE_SLOT

    # READS
    for coarse in coarse_codes:
        for m in range(5):
            code = 4 * coarse + m
            # A write of the held code starts nothing (127 and 128 both hold 512), so another
            # code goes between them and the read gets a conversion of its own.
            if code == schedule.code:
                schedule.write(cycle, code + 8 if code + 8 <= 1023 else code - 8)
                cycle += FINE_SLOT
            schedule.write(cycle, code)
            schedule.reads.append({"code": code, "coarse": coarse, "m": m, "strobe": cycle,
                                   "cycle": cycle + FINE_SLOT - 1})
            cycle += FINE_SLOT
    schedule.cycles = cycle + 2
    return schedule


SCHEDULES = {"func": func, "settle": settle, "hold": hold,
             "hold_m0": lambda: hold("hold_m0"), "hold_m3": lambda: hold("hold_m3"), "wake": wake,
             "current": current, "fine": fine}


# LARGEST TIME STEP
# Between clock edges the whole circuit is quiet, so the largest step sets most of its time
# points, and 8 ns in place of 2 ns takes about a quarter off the Newton iterations. The hold
# benches and the fine deck keep 2 ns, because their figures moved with the time grid: the level
# after a refresh swap by up to 0.07 LSB at 4 ns (README, CI note), and the fine steps as in
# doc/failures/fine-time-grid.md.
WHOLE_STEP = 8e-9
HOLD_STEP = 2e-9
FINE_STEP = 2e-9


def sources(schedule):
    return [f"vstim_{pin.lower()} {pin.lower()}_src 0 pwl({schedule.pwl(pin)})" for pin in PINS]


def header(schedule, largest_step=WHOLE_STEP):
    return [f"* generated by benches/stimulus.py for the {schedule.name} bench; do not edit",
            f".tran 0.5n {schedule.stop:.6e} 0 {largest_step * 1e9:g}n",
            "vclk clk_src 0 pulse(0 1.8 31.25n 1n 1n 30.25n 62.5n)"]


def spice(schedule):
    step = HOLD_STEP if schedule.name in HOLD_CODES else WHOLE_STEP
    return "\n".join(header(schedule, step) + sources(schedule)) + "\n"


def level_after(points, instant):
    level = points[0][1]
    for time, value in points:
        if time <= instant:
            level = value
    return level


def pwl_parts(schedules, pin):
    """One PWL source whose levels pick a schedule by the parameter fine_part.

    ngspice's .if broke the kit's model parameters in a whole deck (undefined crdlm1 and
    others), so the part is chosen inside the source values instead.
    """
    levels = [schedule.levels(pin) for schedule in schedules]
    changes = sorted({time for points in levels for time, _ in points[1:]})

    def value(instant):
        picked = [level_after(points, instant) for points in levels]
        if len(set(picked)) == 1:
            return f"{picked[0] * LOGIC_HIGH:g}"
        terms = "+".join(f"{level}*(fine_part=={part})"
                         for part, level in enumerate(picked, start=1) if level)
        return f"{{{LOGIC_HIGH:g}*({terms})}}"

    text = [f"0 {value(0.0)}"]
    for time in changes:
        text.append(f"{time:.6e} {value(time - RAMP)}")
        text.append(f"{time + RAMP:.6e} {value(time)}")
    return " ".join(text)


def spice_parts():
    """The fine bench's stimulus, one of four schedules by the deck's parameter fine_part."""
    parts = [fine(part) for part in range(1, FINE_PARTS + 1)]
    lines = header(max(parts, key=lambda schedule: schedule.stop), FINE_STEP)
    lines += [f"vstim_{pin.lower()} {pin.lower()}_src 0 pwl({pwl_parts(parts, pin)})" for pin in PINS]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/stim")
    args = parser.parse_args()
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name, make in SCHEDULES.items():
        text = spice_parts() if name == "fine" else spice(make())
        (out / f"{name}.spice").write_text(text)


if __name__ == "__main__":
    main()
