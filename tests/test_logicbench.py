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


# TESTBENCH AGAINST KNOWN SLIPS
def _with_rtl(tmp_path, old, new):
    text = (ROOT / logicbench.RTL).read_text()
    assert old in text
    (tmp_path / "rtl").mkdir()
    (tmp_path / logicbench.RTL).write_text(text.replace(old, new))
    shutil.copytree(ROOT / "tests" / "logic", tmp_path / "tests" / "logic")
    return tmp_path


def test_testbench_passes_the_rtl(tmp_path):
    printed = logicbench.simulate(ROOT, tmp_path, "tests/logic/ppg_seq_tb.sv", "ppg_seq_tb")
    assert read_counts(printed, TESTBENCH) == {"checks": 3647, "failures": 0}


def test_led_window_one_tick_long_fails_once_a_frame(tmp_path):
    root = _with_rtl(tmp_path, "LED_LAST        = 32", "LED_LAST        = 33")
    printed = logicbench.simulate(root, tmp_path, "tests/logic/ppg_seq_tb.sv", "ppg_seq_tb")
    assert read_counts(printed, TESTBENCH)["failures"] == 9


def test_reset_that_leaves_an_output_unknown_fails(tmp_path):
    root = _with_rtl(tmp_path, "adc_rst <= 1'b0;", "adc_rst <= 1'bx;")
    printed = logicbench.simulate(root, tmp_path, "tests/logic/ppg_seq_reset_tb.sv", "ppg_seq_reset_tb")
    assert read_counts(printed, RESET_TEST)["reset_unknowns"] == 1
