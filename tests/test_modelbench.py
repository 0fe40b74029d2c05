import numpy as np
import pytest

from conftest import CASES
from ppgchannel import model, modelbench, noisebench
from ppgchannel.modelbench import ModelBenchError, agreement, integrator_parameters, smallest_gain_db
from ppgchannel.noisebench import NoiseBenchError

LOG = (CASES / "model_gain.log").read_text()
DARK_LOG = (CASES / "model_dark.log").read_text()


# GAIN DECK

def test_gain_deck_figures_become_parameters():
    parameters, figures = integrator_parameters(LOG)
    assert parameters["cf"] == pytest.approx(4.005149e-12)
    assert "beta" not in parameters
    assert figures["beta_z0"] == pytest.approx(0.1777872)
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


# DARK DECK

def test_dark_deck_step_becomes_the_lag():
    # -11.9761 mV across Cs is 1199.15 ns of 20 nA through 2/Cf with Cf = 4.00515 pF
    lag, figures = modelbench.dark_parameters(DARK_LOG, 4.00515e-12)
    assert lag == pytest.approx(40.85e-9, abs=0.01e-9)
    assert figures["dark_reset_uv"] == pytest.approx(21.46713)


def test_the_dark_lag_follows_cf():
    short, _ = modelbench.dark_parameters(DARK_LOG, 3.9e-12)
    long, _ = modelbench.dark_parameters(DARK_LOG, 4.1e-12)
    assert short > long
    assert short - long == pytest.approx(11.9761e-3 * 0.2e-12 / 40e-9)


def test_a_missing_dark_figure_fails():
    with pytest.raises(NoiseBenchError, match="dark_cs_mv was not printed"):
        modelbench.dark_parameters(DARK_LOG.replace("dark_cs_mv", "dark_cs"), 4e-12)


@pytest.mark.parametrize("printed", ["dark_cs_mv = -1.1976O1e+01", "dark_cs_mv = 1.19761e+01", "dark_cs_mv = -1.19761e+04"])
def test_a_garbled_dark_figure_fails(printed):
    with pytest.raises((NoiseBenchError, model.ModelError)):
        modelbench.dark_parameters(DARK_LOG.replace("dark_cs_mv = -1.19761e+01", printed), 4e-12)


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

FREQUENCY = np.linspace(0.0, 2e9, 200001)


def _spectra():
    """Flat reset and integrate spectra, the reset state's output exactly minus its summing node."""
    flat = np.full_like(FREQUENCY, 1e-18)
    return {"reset": (FREQUENCY, flat), "reset_out": (FREQUENCY, flat), "reset_drop": (FREQUENCY, 0 * flat),
            "integrate": (FREQUENCY, 12 * flat), "integrate_dac": (FREQUENCY, 13 * flat),
            "hold": (FREQUENCY, flat)}


def _channel(measured, table, charge_gain_a):
    """A model with the held node of the estimate's gains (Cs/(Cs + CL + Cp) = 0.652) and the given noise."""
    cs, cp = model.capacitances(0.652, 0.322, 2e-12)
    return model.Model({
        "cf": 4e-12, "charge_gain_a": charge_gain_a, "gain_swing": [-0.56, 0.0, 0.56], "gain_points": [1e4] * 3,
        "out_reset": 0.0, "idark": 20e-9, "dark_lag": 0.0, "dac_unit": 11.6e-9, "cs": cs, "cl": 2e-12, "cp": cp,
        "injection": [0.0] * 4, "temperature": 27.0, "noise": measured, "noise_spectra": table})


def test_the_model_keeps_the_estimate_total_and_terms():
    variances = noisebench.estimate(_spectra(), 0.652, 0.322, 5e11, 2.874, 27.0)
    cs, _ = model.capacitances(0.652, 0.322, 2e-12)
    measured, table = modelbench.noise_parameters(variances, _spectra(), 0.652, cs, 27.0)
    channel = _channel(measured, table, 2.874)
    total = np.sqrt(sum(variances[name] for name in ("sampled", "dac", "hold", "adc_reset")))
    assert channel.noise_total() == pytest.approx(total, rel=1e-9)
    found = channel.noise_variances()
    for name in ("reset", "ota", "sampled", "correlation", "dac", "hold", "adc_reset"):
        assert found[name] == pytest.approx(variances[name], rel=1e-9)


def test_integrate_term_below_the_sampling_noise_fails():
    variances = {"reset": 1e-9, "ota": 1e-10, "dac": 1e-10, "hold": 1e-9, "adc_reset": 1e-10}
    with pytest.raises(model.ModelError):
        modelbench.noise_parameters(variances, _spectra(), 0.652, 4e-12, 27.0)


def test_noise_spectra_on_unequal_grids_fail():
    variances = {"reset": 1e-9, "ota": 1e-8, "dac": 1e-10, "hold": 1e-9, "adc_reset": 1e-10}
    spectra = _spectra()
    spectra["reset_drop"] = (FREQUENCY[:-1], spectra["reset_drop"][1][:-1])
    with pytest.raises(NoiseBenchError, match="frequency points"):
        modelbench.noise_parameters(variances, spectra, 0.652, 4e-12, 27.0)


def test_noise_lines_print_a_and_beta():
    variances = noisebench.estimate(_spectra(), 0.652, 0.322, 5e11, 2.874, 27.0)
    cs, _ = model.capacitances(0.652, 0.322, 2e-12)
    lines = "\n".join(modelbench.noise_lines(_channel(*modelbench.noise_parameters(variances, _spectra(), 0.652, cs,
                                                                                   27.0), 2.874)))
    printed = noisebench.read_figures(lines, ("charge_gain_a", "beta", "noise_sampled_uvrms", "noise_reset_uvrms"))
    assert printed["beta"] == pytest.approx(1 / 3.874, abs=1e-5)
    assert printed["noise_sampled_uvrms"] == pytest.approx(1e6 * np.sqrt(variances["sampled"]), abs=1e-3)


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
