import os
import shutil
import sys

import pytest

from conftest import CASES, ROOT

sys.path.insert(0, str(ROOT / "scripts"))
import cpu_table  # noqa: E402

DURATIONS = {"ramp/tt": 250, "ramp/ss_cold": 300, "trim/tt": 240, "trim/tt_sample_1": 190, "trim/tt_sample_2": 205}


START = 1.8e9


@pytest.fixture
def run(tmp_path, monkeypatch):
    """The case run copied afresh, every log created at START and each run's last file DURATIONS later.

    Creation times are stood in for, so that the arithmetic is tested whatever the file system
    of the test run records.
    """
    folder = tmp_path / "run"
    shutil.copytree(CASES / "cpu_table" / "run", folder)
    monkeypatch.setattr(cpu_table, "created", lambda path: START)
    for name, seconds in DURATIONS.items():
        run_folder = folder / "spec" / name
        for item in run_folder.iterdir():
            os.utime(item, (START, START))
        last = max(run_folder.glob("*.log"), key=lambda log: log.name == "post.log")
        os.utime(last, (START + seconds, START + seconds))
    return folder


def test_known_durations_land_in_their_columns(run):
    text = cpu_table.table([run / "report.json"])
    assert "### ppgchannel (OPEN)" in text
    assert "| Bench | tt | ss_cold | samples | Total |" in text
    assert "| ramp | 250 | 300 |  | 550 |" in text
    assert "| trim | 240 |  | 395 (2 runs) | 635 |" in text
    assert "| spec | fail | 700 |" in text
    assert text.rstrip().endswith("Bench runs: 1185 s of CPU in all.")


def test_a_run_that_started_late_counts_from_its_log(run):
    # The command files are written when a run is queued: a queue of an hour must not count.
    for command in (run / "spec" / "trim" / "tt_sample_2").glob("*.cmd"):
        stamp = command.stat().st_mtime - 3600
        os.utime(command, (stamp, stamp))
    assert "| trim | 240 |  | 395 (2 runs) | 635 |" in cpu_table.table([run / "report.json"])


@pytest.mark.parametrize("case", ["missing.json", "no_seconds.json", "truncated.json"])
def test_missing_or_garbled_report_fails(case, capsys):
    assert cpu_table.main([str(CASES / "cpu_table" / case)]) == 1
    assert "cpu_table:" in capsys.readouterr().err


def test_run_folder_without_its_log_fails(run):
    (run / "spec" / "ramp" / "tt" / "run.log").unlink()
    (run / "spec" / "ramp" / "tt" / "post.log").unlink()
    with pytest.raises(cpu_table.ReportError, match="no log"):
        cpu_table.table([run / "report.json"])
