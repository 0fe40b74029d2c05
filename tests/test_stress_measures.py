import subprocess
import sys

from conftest import CASES, ROOT

SCRIPT = ROOT / "scripts" / "stress_measures.py"


def _generate(tmp_path, *extra):
    output = tmp_path / "stress.inc"
    subprocess.run([sys.executable, str(SCRIPT), str(output), str(CASES / "stress_cell.spice"), "--top", "outer",
                    "--instance", "xdut", "--nets", "vdd,0,in,out", *extra], check=True)
    return output.read_text().splitlines()


def test_every_mosfet_of_nested_cells_gets_both_measures(tmp_path):
    lines = _generate(tmp_path)
    measures = [line.split()[2] for line in lines if line.startswith("meas tran")]
    devices = ["xdut_xmtop", "xdut_xa_xmp", "xdut_xa_xmn", "xdut_xb_xmp", "xdut_xb_xmn"]
    assert sorted(measures) == sorted(f"stress_{kind}_{device}" for device in devices for kind in ("vgs", "vgd"))
    assert "let stress_difference = abs(v(xdut.x) - v(vdd))" in lines
    assert "let stress_difference = abs(v(in))" in lines


def test_worst_tracks_every_measure(tmp_path):
    lines = _generate(tmp_path, "--worst", "cell_stress_v")
    assert lines[1] == "let cell_stress_v = 0"
    assert sum(line.startswith("if stress_") for line in lines) == 10
    assert lines[-2:] == ["print cell_stress_v", "echo largest gate voltage: $cell_stress_v_device"]


def test_wrong_net_count_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "stress.inc"), str(CASES / "stress_cell.spice"),
                             "--top", "outer", "--nets", "vdd,0,in"], capture_output=True, text=True)
    assert result.returncode != 0
    assert "3 nets given for the 4 ports" in result.stderr
