import numpy as np
import pytest

from conftest import CASES
from ppgchannel import ramp, usage

LOG = (CASES / "usage" / "run.log").read_text()


def test_known_run_per_frame():
    # A 4.24 us run (2.12 frames) of 300 s of CPU, 12466 accepted and 1436 rejected points, 46923
    # iterations. The case is a recorded log with the CPU line of scripts/ngspice_cpu.py written in.
    figures = usage.usage(LOG)
    assert figures["frame_cpu_s"] == pytest.approx(300 / 2.12)
    assert figures["frame_points"] == pytest.approx(12466 / 2.12)
    assert figures["frame_rejected"] == pytest.approx(1436 / 2.12)
    assert figures["newton_per_point"] == pytest.approx(46923 / 13902)


def test_span_given_overrides_the_log():
    assert usage.usage(LOG, 2e-6)["frame_cpu_s"] == pytest.approx(300)


def test_wall_clock_analysis_time_is_not_taken_for_cpu():
    # Without the CPU line the log still holds ngspice's wall-clock analysis times, which must not stand in.
    text = LOG.replace("ngspice_cpu_s = 300.00\n", "")
    with pytest.raises(usage.UsageError, match="ngspice_cpu_s"):
        usage.usage(text)


@pytest.mark.parametrize("line, garbled", [
    ("Accepted timepoints = 12466", "Accepted timepoints = "),
    ("Accepted timepoints = 12466", "Accepted timepoints = 0"),
    ("ngspice_cpu_s = 300.00", "ngspice_cpu_s = nan"),
    ("ngspice_cpu_s = 300.00", "ngspice_cpu_s = 3x0"),
    ("ngspice_cpu_s = 300.00", "ngspice_cpu_s = -1"),
    ("sim_span_us = 4.24", "sim_span_us = 0"),
    ("sim_span_us = 4.24", ""),
])
def test_garbled_or_missing_figure_fails(line, garbled):
    with pytest.raises(usage.UsageError):
        usage.usage(LOG.replace(line, garbled))


def test_empty_log_fails():
    with pytest.raises(usage.UsageError):
        usage.usage("")


def test_command_prints_figures(tmp_path, capsys):
    log = tmp_path / "run.log"
    log.write_text(LOG)
    assert usage.main(["--log", str(log)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["frame_cpu_s"]) == pytest.approx(141.5, abs=0.1)


def test_command_fails_without_a_log(tmp_path):
    assert usage.main(["--log", str(tmp_path / "missing.log")]) == 1


def _table(path, frames=3, frame=2e-6, tick=40e-9):
    time = np.arange(0, frames * frame + 1e-12, 0.5e-9)
    hold = np.zeros_like(time)
    for index in range(frames):
        start = index * frame + 39 * tick
        hold[(time >= start) & (time < start + 10 * tick)] = 1.8
    held = 0.01 * np.floor(time / frame)
    rows = np.column_stack([time, 0.8 + held / 2, 0.8 - held / 2, hold, np.full_like(time, 0.8), np.full_like(time, 0.8)])
    np.savetxt(path, rows, header="time v(hold_p) v(hold_n) v(hold) out_p out_n", comments="")


def test_ramp_takes_the_span_from_its_table(tmp_path, capsys):
    _table(tmp_path / "ramp.tsv")
    (tmp_path / "run.log").write_text(LOG)
    argv = ["--table", str(tmp_path / "ramp.tsv"), "--warmup", "0", "--steps", "3", "--vdd", "1.8"]
    assert ramp.main(argv + ["--usage-log", str(tmp_path / "run.log")]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    # The table spans exactly three frames, so the log's own span line is not used.
    assert float(printed["frame_cpu_s"]) == pytest.approx(300 / 3, rel=1e-4)
    assert ramp.main(argv + ["--usage-log", str(tmp_path / "missing.log")]) == 1


def test_ramp_fails_on_a_log_without_usage(tmp_path):
    _table(tmp_path / "ramp.tsv")
    (tmp_path / "run.log").write_text(LOG.replace("Accepted timepoints", "Accepted"))
    argv = ["--table", str(tmp_path / "ramp.tsv"), "--warmup", "0", "--steps", "3", "--vdd", "1.8"]
    assert ramp.main(argv + ["--usage-log", str(tmp_path / "run.log")]) == 1
