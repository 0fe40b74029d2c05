import json
import shutil
import sys

import pytest

from conftest import CASES, ROOT

sys.path.insert(0, str(ROOT / "sweep"))
import corners  # noqa: E402


def test_table_of_two_finished_runs():
    text, finished = corners.table(["stb.ss_hot", "stb.ff_cold"], CASES / "corners")
    assert finished
    assert "| stb.ss_hot | done | 10 | 10 |" in text
    assert "| Row | Unit | ss_hot | ff_cold |" in text
    assert "| pm_cm | deg | 68.62 | 66.25 |" in text
    assert "| gain_low | dB | 58.62 | 61.3 |" in text
    assert text.rstrip().endswith("Netlists: schematic.")


def test_failed_run_with_garbled_figures_is_reported_and_fails():
    text, finished = corners.table(["stb.ss_hot", "ramp.ss_hot"], CASES / "corners")
    assert not finished
    assert "| ramp.ss_hot | failed with exit 1, see logs/ramp.ss_hot.log; no figures:" in text
    assert "garbled line" in text


def test_run_never_made_fails(tmp_path):
    shutil.copytree(CASES / "corners", tmp_path / "corners")
    text, finished = corners.table(["stb.ss_hot", "fast.ff_hot"], tmp_path / "corners")
    assert not finished and "| fast.ff_hot | not run:" in text


def test_garbled_status_record_fails(tmp_path):
    shutil.copytree(CASES / "corners", tmp_path / "corners")
    (tmp_path / "corners" / "logs" / "stb.ff_cold.json").write_text(json.dumps({"run": "stb.ff_cold", "exit": "x"}))
    _, finished = corners.table(["stb.ff_cold"], tmp_path / "corners")
    assert not finished


@pytest.mark.parametrize("name", ["stb", "stb.tt", "stb.ss_hot.extra", ".ss_hot"])
def test_run_names_outside_the_sweep_fail(name):
    with pytest.raises(corners.SweepError):
        corners.split_run(name)


def test_command_runs_one_bench_at_one_corner_on_one_core(tmp_path):
    line = corners.command("ramp", "ss_hot", tmp_path / "ramp.ss_hot")
    assert line[:6] == ["signoff", "sim", "sweep/ppgchannel_sweep.toml", "ramp", "--corner", "ss_hot"]
    assert line[line.index("-j") + 1] == "1" and line[line.index("--samples") + 1] == "0"
