import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import cpu_report  # noqa: E402

CASE = ROOT / "tests" / "cases" / "cpu_report" / "spec"


def test_last_cumulative_figure_of_each_log_is_summed():
    seconds, logs = cpu_report.run_seconds(CASE / "fine" / "tt_part_1")
    assert logs == 2
    assert seconds == 34.25


def test_run_without_ngspice_log_is_counted_apart():
    benches = cpu_report.collect(CASE)
    assert benches["flow"] == [("tt", 0.0, 0)]


def test_missing_folder_fails():
    assert cpu_report.main([str(CASE / "absent")]) == 1
