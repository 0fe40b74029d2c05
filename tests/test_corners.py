import json
import shutil
import sys

import pytest

from conftest import CASES, ROOT

sys.path.insert(0, str(ROOT / "sweep"))
import corners  # noqa: E402

CROSSED = corners.read_config("sweep/crossed.toml")
CROSSED_RUNS = ["drivers_block.ss_cold_hv_rchi", "drivers_block.ff_hot_lv_rchi"]


def test_table_of_two_finished_runs():
    text, finished = corners.table(["stb.ss_hot", "stb.ff_cold"], CASES / "corners")
    assert finished
    assert "| stb.ss_hot | done | 10 | 10 |" in text
    assert "| Row | Limit | Unit | ss_hot | ff_cold |" in text
    assert "| pm_cm | none | deg | 68.62 | 66.25 |" in text
    assert "| gain_low | none | dB | 58.62 | 61.3 |" in text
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


@pytest.mark.parametrize("name", ["stb", "stb.tt", "stb.ss_hot.extra", ".ss_hot", "drivers_block.ss_hot"])
def test_run_names_outside_the_sweep_fail(name):
    with pytest.raises(corners.SweepError):
        corners.split_run(name)


def test_command_runs_one_bench_at_one_corner_on_one_core(tmp_path):
    line = corners.command("ramp", "ss_hot", tmp_path / "ramp.ss_hot")
    assert line[:6] == ["signoff", "sim", "sweep/ppgchannel_sweep.toml", "ramp", "--corner", "ss_hot"]
    assert line[line.index("-j") + 1] == "1" and line[line.index("--samples") + 1] == "0"


# CROSSED CORNERS
def test_crossed_configuration_is_read_in_its_order():
    assert CROSSED.corners[0] == "ss_cold_hv_rchi" and len(CROSSED.corners) == 11
    assert "tt" not in CROSSED.corners and "ss_cold" not in CROSSED.corners
    assert CROSSED.limits["sweep_pm_dm"] == "at least 55"
    assert CROSSED.limits["sweep_noise"] == "at most 150"
    assert CROSSED.limits["sweep_reset_switch"] == "at most 200"
    assert CROSSED.limits["sweep_s2s_on"] == "none"


WHOLE_CHANNEL_CROSSINGS = ["ss_cold_lv_rclo", "ss_hot_lv_rclo", "ff_hot_lv_rchi", "ff_hot_lv_rclo", "tt_cold_lv_rclo"]


def test_block_benches_run_at_every_crossed_corner_and_the_channel_at_five():
    names = corners.runs(CROSSED)
    assert len(names) == len(set(names)) == 7 * 11 + 3 * 5
    assert "sampler_block.ff_hot_lv_rclo" in names and "noise.tt_hot_hv_rchi" in names
    for bench in ("ramp", "trim", "startup"):
        assert CROSSED.corners_of(bench) == WHOLE_CHANNEL_CROSSINGS
        assert [name for name in names if name.startswith(bench + ".")] == \
            [f"{bench}.{corner}" for corner in WHOLE_CHANNEL_CROSSINGS]
    for name in names:
        corners.split_run(name, CROSSED)


@pytest.mark.parametrize("name", ["ramp.ss_cold_hv_rchi", "startup.tt_hot_hv_rclo", "trim.ff_cold_hv_rchi"])
def test_channel_bench_outside_its_rows_corners_is_not_a_run(name):
    with pytest.raises(corners.SweepError):
        corners.split_run(name, CROSSED)


def test_crossed_channel_rows_carry_the_specification_limits():
    assert CROSSED.limits["sweep_held_fs"] == "at least 283.3 and at most 383.3"
    assert CROSSED.limits["sweep_inl"] == "at most 0.1"
    assert CROSSED.limits["sweep_settle"] == "at most 0.5"
    assert CROSSED.limits["sweep_startup_cm"] == "at most 10"
    assert CROSSED.limits["sweep_offset_trimmed"] == "at most 3"
    assert CROSSED.limits["sweep_trim_range_channel"] == "at least 60"
    assert CROSSED.limits["sweep_gate_stress"] == CROSSED.limits["sweep_gate_stress_startup"] == "at most 1.94"


def test_whole_channel_benches_of_both_sweeps_set_their_own_minutes():
    for config, benches in (("sweep/crossed.toml", ("ramp", "trim", "startup")),
                            (corners.CONFIG, ("ramp", "fast", "startup", "trim", "model"))):
        with open(corners.ROOT / config, "rb") as handle:
            text = corners.tomllib.load(handle)
        minutes = {bench["name"]: bench.get("minutes", 30) for bench in text["bench"]}
        assert all(minutes[bench] > 30 for bench in benches), (config, minutes)


def test_bench_with_a_row_at_every_corner_runs_everywhere():
    specs = [{"name": "a", "figure": "ramp.x", "corners": ["c1"]}, {"name": "b", "figure": "ramp.y"},
             {"name": "c", "figure": "trim.z", "corners": ["c2", "c1"]}, {"name": "d", "figure": "trim.w", "corners": ["c2"]}]
    by_bench = corners.bench_corners(specs, ["ramp", "trim", "stb"], ["c1", "c2", "c3"])
    assert by_bench == {"trim": ["c1", "c2"]}


def test_row_naming_a_corner_outside_the_sweep_fails(tmp_path):
    text = (corners.ROOT / "sweep/crossed.toml").read_text().replace('corners = ["ss_cold_lv_rclo",', 'corners = ["tt",', 1)
    (tmp_path / "crossed.toml").write_text(text)
    with pytest.raises(corners.SweepError, match="outside the sweep"):
        corners.read_config(tmp_path / "crossed.toml")


def test_crossed_command_names_its_configuration(tmp_path):
    line = corners.command("stb", "ff_hot_lv_rclo", tmp_path / "stb.ff_hot_lv_rclo", config=CROSSED.config)
    assert line[2:6] == ["sweep/crossed.toml", "stb", "--corner", "ff_hot_lv_rclo"]


@pytest.mark.parametrize("names", [CROSSED_RUNS, CROSSED_RUNS[::-1]])
def test_missed_row_is_marked_in_either_order(names):
    text, finished = corners.table(names, CASES / "crossed", CROSSED)
    assert not finished
    assert "| Row | Limit | Unit | ss_cold_hv_rchi | ff_hot_lv_rchi |" in text
    assert "| sweep_reset_switch | at most 200 | Ohm | 150 | 240 (missed) |" in text
    assert "| sweep_edge_rise | at most 2 | ns | 1.25 | 0.75 |" in text
    assert "| sweep_s2s_on | none | Ohm | 820 | 610 |" in text
    assert "| drivers_block.ff_hot_lv_rchi | failed with exit 1, see logs/drivers_block.ff_hot_lv_rchi.log; " \
        "missed: sweep_reset_switch | 90 | 91 |" in text
    assert "| drivers_block.ss_cold_hv_rchi | done | 120 | 121 |" in text


def test_rows_not_measured_are_named():
    text, finished = corners.table(CROSSED_RUNS + ["drivers_block.ss_hot_lv_rclo"], CASES / "crossed", CROSSED)
    assert not finished
    assert "| Row | Limit | Unit | ss_cold_hv_rchi | ss_hot_lv_rclo | ff_hot_lv_rchi |" in text
    assert "| sweep_reset_switch | at most 200 | Ohm | 150 | not measured | 240 (missed) |" in text
    assert "logs/drivers_block.ss_hot_lv_rclo.log; not measured: sweep_edge_rise, sweep_reset_switch, sweep_s2s_on |" \
        in text


def test_missing_run_log_fails(tmp_path):
    shutil.copytree(CASES / "crossed", tmp_path / "crossed")
    (tmp_path / "crossed" / "logs" / "drivers_block.ss_cold_hv_rchi.log").unlink()
    text, finished = corners.table(CROSSED_RUNS[:1], tmp_path / "crossed", CROSSED)
    assert not finished and "no figures:" in text


def test_figure_without_a_verdict_fails(tmp_path):
    shutil.copytree(CASES / "crossed", tmp_path / "crossed")
    log = tmp_path / "crossed" / "logs" / "drivers_block.ss_cold_hv_rchi.log"
    log.write_text("".join(line for line in log.read_text().splitlines(keepends=True) if "sweep_edge_rise" not in line))
    text, finished = corners.table(CROSSED_RUNS[:1], tmp_path / "crossed", CROSSED)
    assert not finished
    assert "no verdict in the log for sweep_edge_rise" in text and "| 1.25 (unjudged) |" in text


@pytest.mark.parametrize("text", ["kind = \"models\"\n", "corner = 3\nbench = 4\n", "[[corner\nname = 1\n"])
def test_garbled_configuration_fails(tmp_path, text):
    (tmp_path / "garbled.toml").write_text(text)
    with pytest.raises(corners.SweepError):
        corners.read_config(tmp_path / "garbled.toml")


def test_missing_configuration_fails():
    with pytest.raises(corners.SweepError):
        corners.read_config("sweep/nokit.toml")
