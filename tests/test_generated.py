import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]


def test_cosim_view_is_what_its_script_writes(tmp_path):
    out = tmp_path / "view.spice"
    subprocess.run([sys.executable, "netlist/seq_views.py", "--cosim", str(out)], cwd=ROOT, check=True)
    assert out.read_text() == (ROOT / "netlist/katri_seq_cosim.spice").read_text()


def test_string_and_tap_matrix_are_what_their_script_writes(tmp_path):
    subprocess.run([sys.executable, "netlist/gen_string_tapsel.py", "--out", str(tmp_path)], cwd=ROOT, check=True)
    for name in ("katri_string.spice", "katri_tapsel.spice"):
        assert (tmp_path / name).read_text() == (ROOT / "netlist" / name).read_text()


def test_views_share_one_port_order():
    sys.path.insert(0, str(ROOT / "netlist"))
    import seq_views
    assert sorted(seq_views.COSIM_IN) == sorted(seq_views.INPUTS)
    assert sorted(seq_views.COSIM_OUT) == sorted(seq_views.OUTPUTS)
    top = (ROOT / "netlist/katri_top.spice").read_text().replace("\n+", " ")
    line = next(l for l in top.splitlines() if l.startswith("xseq "))
    assert line.split()[1:-1] == [p if p in ("READY",) or p.startswith("D") and p[1:].isdigit()
                                  or p in ("VDDD", "VSSD", "CLK", "RST_N", "PD", "UPD") else p.lower()
                                  for p in seq_views.PORTS]
