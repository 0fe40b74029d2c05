import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import plot_datasheet  # noqa: E402
from ppgchannel import noisebench  # noqa: E402


def test_worst_state_is_the_smallest_margin_in_either_order():
    first = {"pm_dm_reset": 61.0, "pm_dm_integrate": 75.0, "pm_dm_deg": 61.0}
    second = {"pm_dm_reset": 75.0, "pm_dm_integrate": 61.0, "pm_dm_deg": 61.0}
    assert plot_datasheet.worst_state(first, "dm", "run") == ("reset", 61.0)
    assert plot_datasheet.worst_state(second, "dm", "run") == ("integrate", 61.0)


def test_worst_state_without_margins_fails():
    with pytest.raises(plot_datasheet.PlotError):
        plot_datasheet.worst_state({"pm_dm_deg": 61.0}, "dm", "run")


def test_printed_reads_figures_and_fails_on_an_empty_run(tmp_path):
    (tmp_path / "run.log").write_text("pm_dm_reset_open_cm2=  7.115701e+01\nnoise_reset_uvrms = 55.2\nnot a figure\n")
    figures = plot_datasheet.printed(tmp_path, "run.log")
    assert figures["pm_dm_reset_open_cm2"] == pytest.approx(71.15701)
    assert figures["noise_reset_uvrms"] == pytest.approx(55.2)
    with pytest.raises(plot_datasheet.PlotError):
        plot_datasheet.printed(tmp_path / "missing", "run.log")


def test_the_noise_plot_reads_names_that_the_noise_bench_prints(tmp_path):
    variances = {name: 1e-9 for name in ("reset", "integrate", "sampled", "dac", "hold", "adc_reset", "pd_shot", "ota")}
    variances["correlation"] = -1e-10
    figures = {"held_gain": 0.65, "load_gain": 0.32, "charge_gain": 5e11, "charge_gain_a": 2.87,
               "charge_gain_a_step": 2.87, "step_mv": 2.47, "cm_err_mv": 0.1}
    (tmp_path / "command.log").write_text("\n".join(noisebench.report(variances, figures)) + "\n")
    printed = plot_datasheet.printed(tmp_path, "command.log")
    for term in plot_datasheet.NOISE_TERMS:
        assert plot_datasheet.need(printed, f"noise_{term}_uvrms", tmp_path) == pytest.approx(31.623, abs=1e-3)
    assert plot_datasheet.need(printed, "held_est_uvrms", tmp_path) == pytest.approx(63.246, abs=1e-3)
