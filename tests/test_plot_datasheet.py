import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import plot_datasheet  # noqa: E402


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
