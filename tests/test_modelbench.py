import numpy as np
import pytest

from conftest import CASES
from ppgchannel import model, modelbench
from ppgchannel.modelbench import ModelBenchError, agreement, integrator_parameters, smallest_gain_db
from ppgchannel.noisebench import NoiseBenchError

LOG = (CASES / "model_gain.log").read_text()


# GAIN DECK

def test_gain_deck_figures_become_parameters():
    parameters, figures = integrator_parameters(LOG)
    assert parameters["cf"] == pytest.approx(4.005149e-12)
    assert parameters["beta"] == pytest.approx(0.1777872)
    assert parameters["dac_unit"] == pytest.approx(11.48082e-9)
    assert parameters["gain_points"][2] == pytest.approx(10 ** (84.45401 / 20))
    assert parameters["gain_swing"][0] == pytest.approx(-0.56, abs=1e-4)
    assert smallest_gain_db(parameters["gain_points"]) == pytest.approx(83.01871)


@pytest.mark.parametrize("gains, expected", [([2e4, 1.5e4, 1.2e4], 20 * np.log10(1.2e4)),
                                             ([1.2e4, 1.5e4, 2e4], 20 * np.log10(1.2e4))])
def test_smallest_gain_in_either_order(gains, expected):
    assert smallest_gain_db(gains) == pytest.approx(expected)


@pytest.mark.parametrize("gains", [[], [1e4, float("nan")], [1e4, -1e4]])
def test_bad_gain_tables_fail(gains):
    with pytest.raises(ModelBenchError):
        smallest_gain_db(gains)


def test_a_missing_gain_figure_fails():
    with pytest.raises(NoiseBenchError, match="ota_gain_db_p2 was not printed"):
        integrator_parameters(LOG.replace("ota_gain_db_p2", "ota_gain_p2"))


def test_a_garbled_gain_figure_fails():
    with pytest.raises(NoiseBenchError, match="not a number"):
        integrator_parameters(LOG.replace("cf_pf_z0 = 4.005149e+00", "cf_pf_z0 = 4.0O5149e+00"))


def test_outputs_away_from_the_swing_points_fail():
    with pytest.raises(ModelBenchError, match="swing points"):
        integrator_parameters(LOG.replace("swing_p2 = 5.599648e-01", "swing_p2 = 2.1e-01"))


# AGREEMENT

def test_agreement_in_percent_of_held_full_scale():
    agree, level = agreement([0.0, 0.1, 0.2], [0.0, 0.1, 0.2005])
    assert agree == pytest.approx(0.15)  # 0.5 mV of 333.3 mV
    assert level == 2


@pytest.mark.parametrize("model_held, transistor_held, level", [
    ([0.0, 0.1, 0.2], [0.0003, 0.1, 0.2001], 0),
    ([0.2, 0.1, 0.0], [0.2001, 0.1, 0.0003], 2),
    ([0.0, 0.1, 0.2], [-0.0003, 0.1, 0.2001], 0),
])
def test_largest_difference_in_either_order_and_sign(model_held, transistor_held, level):
    agree, found = agreement(model_held, transistor_held)
    assert agree == pytest.approx(0.09)
    assert found == level


@pytest.mark.parametrize("model_held, transistor_held", [([0.0, 0.1, 0.2], [0.0, 0.1]),
                                                         ([0.0, 0.1, 0.2], [0.0, float("nan"), 0.2]),
                                                         ([], [])])
def test_levels_that_do_not_pair_fail(model_held, transistor_held):
    with pytest.raises(ModelBenchError):
        agreement(model_held, transistor_held)


# NOISE TERMS

def _spectrum():
    frequency = np.logspace(0, 9, 181)
    return frequency, 1e-15 + 1e-12 / frequency


def test_noise_terms_keep_the_estimate_total():
    variances = {"reset": 1.4e-9, "ota": 3.4e-9, "dac": 2.5e-10, "hold": 2.2e-9, "adc_reset": 4.3e-10}
    terms = modelbench.noise_parameters(variances, {"integrate": _spectrum()}, 0.652, 4e-12, 27.0)
    assert sum(terms.values()) == pytest.approx(sum(variances.values()))
    assert terms["cs_sampling"] == pytest.approx(model.sampling_noise(4e-12, 0.652, 27.0))
    assert terms["ota_flicker"] == pytest.approx(model.split_flicker(*_spectrum()) * 0.652 ** 2)


def test_integrate_term_below_the_sampling_noise_fails():
    variances = {"reset": 1e-9, "ota": 1e-10, "dac": 1e-10, "hold": 1e-9, "adc_reset": 1e-10}
    with pytest.raises(model.ModelError):
        modelbench.noise_parameters(variances, {"integrate": _spectrum()}, 0.652, 4e-12, 27.0)


# COMMAND

@pytest.mark.parametrize("text, corners", [("tt", ["tt"]), ("tt, ss_cold", ["tt", "ss_cold"])])
def test_transfer_corners(text, corners):
    assert modelbench.transfer_corners(text) == corners


def test_no_transfer_corner_fails():
    with pytest.raises(ModelBenchError):
        modelbench.transfer_corners(" , ")


def test_the_bench_fails_outside_signoff(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    assert modelbench.main([]) == 2
