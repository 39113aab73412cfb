import json
import math
import re
import sys
from pathlib import Path

STAGES = "sky130hd/katri_seq/base"


def fail(message):
    print(f"flow: {message}", file=sys.stderr)
    sys.exit(1)


def read_json(path):
    if not path.is_file():
        fail(f"{path} is missing")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        fail(f"{path} cannot be read: {error}")


def number(metrics, key, path):
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        fail(f"{key} in {path} is {value!r}, not a number")
    return float(value)


def main():
    work = Path(sys.argv[1])
    logs = work / "logs" / STAGES
    reports = work / "reports" / STAGES
    results = work / "results" / STAGES

    # COMPLETE RUN
    for name in ("6_final.odb", "6_final.gds", "6_final.sdc"):
        if not (results / name).is_file():
            fail(f"the flow left no {name}, so it did not finish")

    # DERATE AND CORNERS
    sdc = (results / "6_final.sdc").read_text()
    for line in (r"set_timing_derate -early 0\.95", r"set_timing_derate -late 1\.05"):
        if not re.search(line, sdc):
            fail(f"the final SDC has no '{line}'")
    finish = reports / "6_finish.rpt"
    if not finish.is_file():
        fail(f"{finish} is missing")
    text = finish.read_text()
    for corner in ("slow", "fast"):
        if f"Corner: {corner}" not in text:
            fail(f"{finish.name} reports no path at the {corner} corner")

    # ROUTING VIOLATIONS
    # The detailed router's report lists one 'violation type' line for each violation.
    route_path = logs / "5_2_route.json"
    drc_count = number(read_json(route_path), "detailedroute__route__drc_errors", route_path)
    drc_report = reports / "5_route_drc.rpt"
    if not drc_report.is_file():
        fail(f"{drc_report} is missing")
    listed = len(re.findall(r"violation type", drc_report.read_text()))
    if listed != drc_count:
        fail(f"{drc_report.name} lists {listed} violations, the route metrics {drc_count:g}")

    # SLACK
    # Worst slack over both corners, since the session holds both.
    report_path = logs / "6_report.json"
    metrics = read_json(report_path)
    setup = number(metrics, "finish__timing__setup__ws", report_path)
    hold = number(metrics, "finish__timing__hold__ws", report_path)
    worst = re.search(r"^worst slack max (\S+)$", text, re.MULTILINE)
    if not worst:
        fail(f"{finish.name} has no 'worst slack max' line")
    if abs(float(worst.group(1)) - setup) > 0.01:
        fail(f"{finish.name} gives a worst setup slack of {worst.group(1)}, the metrics {setup:g}")

    print(f"drc_count = {int(drc_count)}")
    print(f"setup_ns = {setup:.3f}")
    print(f"hold_ns = {hold:.3f}")


if __name__ == "__main__":
    main()
