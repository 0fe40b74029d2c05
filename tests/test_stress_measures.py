import re
import subprocess
import sys

import pytest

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


# KIT CELLS
def _run(tmp_path, circuits, top="seq", nets="vdd,0,clk,d,q", *extra):
    output = tmp_path / "stress.inc"
    command = [sys.executable, str(SCRIPT), str(output), *(str(CASES / "stress" / name) for name in circuits),
               "--top", top, "--instance", "xdut.xseq", "--nets", nets, *extra]
    return subprocess.run(command, capture_output=True, text=True), output


def test_kit_cell_models_are_found(tmp_path):
    result, output = _run(tmp_path, ["kit_gates.spice", "kit_cells.spice"], "seq", "vdd,0,clk,d,q",
                          "--save", str(tmp_path / "save.inc"))
    assert result.returncode == 0, result.stderr
    lines = output.read_text().splitlines()
    measures = {line.split()[2] for line in lines if line.startswith("meas tran")}
    devices = ["x0_x0", "x0_x1", "x1_x0", "x1_x1", "x1_x2", "x1_x3"]
    assert measures == {f"stress_{kind}_xdut_xseq_{device}" for device in devices for kind in ("vgs", "vgd")}
    # the special NMOS pass device, between two inner nodes of the flip-flop
    assert "let stress_difference = abs(v(xdut.xseq.x1.a_27_47#) - v(q))" in lines
    # the hvt PMOS whose card continues on a second line
    assert "let stress_difference = abs(v(xdut.xseq.d_b) - v(vdd))" in lines
    saved = (tmp_path / "save.inc").read_text()
    assert "v(xdut.xseq.x1.a_381_47#)" in saved and "v(0)" not in saved


def test_cell_library_left_out_fails(tmp_path):
    result, output = _run(tmp_path, ["kit_gates.spice"])
    assert result.returncode != 0
    assert "xdut.xseq.x0 in seq is a kit__inv_1, which no given file defines" in result.stderr
    assert not output.exists()


def test_cell_left_outside_is_skipped(tmp_path):
    result, output = _run(tmp_path, ["kit_gates.spice", "kit_cells.spice"], "seq", "vdd,0,clk,d,q",
                          "--outside", "kit__dfxtp_1")
    assert result.returncode == 0, result.stderr
    assert sum(line.startswith("meas tran") for line in output.read_text().splitlines()) == 4


@pytest.mark.parametrize("circuits, message", [
    (["kit_gates.spice", "missing.spice"], "cannot read"),
    (["kit_gates.spice", "truncated.spice"], ".subckt kit__inv_1 has no .ends"),
    (["kit_gates.spice", "short_mosfet.spice"], "has 3 nodes, not a MOSFET's 4"),
    (["short_instance.spice", "kit_cells.spice"], "xdut.xseq.x0 gives 5 nodes for the 6 ports of kit__inv_1"),
    (["kit_gates.spice", "kit_cells.spice", "no_subcircuit.spice"], "no_subcircuit.spice: no .subckt found"),
])
def test_missing_or_garbled_netlist_fails(tmp_path, circuits, message):
    result, output = _run(tmp_path, circuits)
    assert result.returncode != 0
    assert message in result.stderr
    assert not output.exists()


def test_missing_top_fails(tmp_path):
    result, _ = _run(tmp_path, ["kit_gates.spice", "kit_cells.spice"], "nokit_seq")
    assert result.returncode != 0
    assert "no .subckt nokit_seq" in result.stderr


# WORST OF THE MEASURES
# The generated lines run in ngspice on a stand-in NMOS, so that the deck's own comparison is tested.
WORST_DECK = """worst of two unequal gate voltages
.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1
Rgate g s 1meg
.ends
Vfirst first 0 PWL(0 0 1u {first})
Vsecond second 0 PWL(0 0 1u {second})
Xdut first second 0 pair
.include {pair}
.tran 10n 1u
.control
run
let stress_from = 0
.include {measures}
.endc
.end
"""


def _worst(tmp_path, first, second):
    measures = tmp_path / "stress.inc"
    subprocess.run([sys.executable, str(SCRIPT), str(measures), str(CASES / "stress" / "unequal_pair.spice"),
                    "--top", "pair", "--nets", "first,second,0", "--worst", "pair_stress_v"], check=True)
    deck = tmp_path / "worst.sp"
    deck.write_text(WORST_DECK.format(first=first, second=second, pair=CASES / "stress" / "unequal_pair.spice",
                                      measures=measures))
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    value = re.search(r"^pair_stress_v\s*=\s*(\S+)", result.stdout, re.M)
    device = re.search(r"^largest gate voltage: (\S+)", result.stdout, re.M)
    assert value and device, result.stdout
    return float(value[1]), device[1]


@pytest.mark.parametrize("first, second, device", [(1.2, 1.5, "xdut_xmb"), (1.5, 1.2, "xdut_xma")])
def test_worst_of_unequal_values_in_either_order(tmp_path, first, second, device):
    value, worst_device = _worst(tmp_path, first, second)
    assert value == pytest.approx(1.5, abs=1e-6)
    assert worst_device in (f"vgs_{device}", f"vgd_{device}")
