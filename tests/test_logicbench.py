import shutil

import pytest

from conftest import CASES, ROOT
from ppgchannel import logicbench
from ppgchannel.logicbench import LogicBenchError, read_counts

TESTBENCH = ("checks", "failures")
RESET_TEST = ("reset_checks", "reset_unknowns")


def test_testbench_log_gives_its_counts():
    text = (CASES / "logic" / "testbench_failures.log").read_text()
    assert read_counts(text, TESTBENCH) == {"checks": 3647, "failures": 8}


def test_reset_log_gives_its_counts():
    text = (CASES / "logic" / "reset_unknowns.log").read_text()
    assert read_counts(text, RESET_TEST) == {"reset_checks": 51, "reset_unknowns": 7}


@pytest.mark.parametrize("text, reason", [
    ("", "nothing printed"),
    ("checks = 3647\n", "the final line is missing"),
    ("checks = 3647\nfailures = two\n", "garbled count"),
    ("checks = 3647\nfailures = -1\n", "negative count"),
    ("failures = 0\nchecks = 3647\n", "lines out of order"),
    ("checks = 3647\nfailures = 0\nfailures = 0\n", "printed twice"),
    ("checks = 0\nfailures = 0\n", "nothing checked"),
    ("tests/logic/ppg_seq_tb.sv:12: syntax error\n", "a compile message"),
])
def test_missing_or_garbled_output_fails(text, reason):
    with pytest.raises(LogicBenchError):
        read_counts(text, TESTBENCH)


def test_missing_simulator_fails(monkeypatch):
    monkeypatch.setattr(shutil, "which", lambda name: None)
    with pytest.raises(LogicBenchError, match="iverilog"):
        logicbench.simulate(ROOT, ROOT, "tests/logic/ppg_seq_tb.sv", "ppg_seq_tb")


def test_compile_error_fails(tmp_path):
    source = tmp_path / "broken_tb.sv"
    source.write_text("module broken_tb;\n  initial $display(\"checks = 1\")\nendmodule\n")
    with pytest.raises(LogicBenchError, match="exited"):
        logicbench.simulate(ROOT, tmp_path, str(source), "broken_tb")
