import math

import numpy as np
import pytest

from conftest import CASES
from ppgchannel import model
from ppgchannel.model import Model, ModelError
from ppgchannel.noise import BOLTZMANN

TICK = 40e-9
DARK = 20e-9 * 31 * TICK  # 24.8 fC


def parameters(**changes):
    """Cf = Cs = 4 pF, CL = 2 pF, Cp = 0.2 pF, an OTA gain of 1e12, no injection."""
    values = {
        "cf": 4e-12, "beta": 0.25, "gain_swing": [-0.56, 0.0, 0.56], "gain_points": [1e12, 1e12, 1e12],
        "out_reset": 0.0, "idark": 20e-9, "dac_unit": 11.6e-9, "cs": 4e-12, "cl": 2e-12, "cp": 0.2e-12,
        "injection": [0.0, 0.0, 0.0, 0.0], "temperature": 27.0,
        "noise": {name: 1e-9 for name in model.NOISE_TERMS},
    }
    values.update(changes)
    return values


SHARE = 4 / 6.2


# HELD TRANSFER

def test_ideal_step_of_one_picocoulomb():
    channel = Model(parameters())
    held = channel.transfer([0.0, 1e-12])
    assert held[1] - held[0] == pytest.approx(0.5 * SHARE, rel=1e-9)  # 322.58 mV
    assert held[0] == pytest.approx(2 * DARK / 4e-12 * SHARE, rel=1e-9)  # 8.00 mV of dark charge


def test_held_full_scale_without_parasitic_is_a_third_of_a_volt():
    channel = Model(parameters(cp=1e-30))
    assert np.diff(channel.transfer([0.0, 1e-12]))[0] == pytest.approx(1 / 3, rel=1e-9)


def test_photocharge_raises_the_held_difference():
    held = Model(parameters()).transfer([0.0, 0.5e-12, 1e-12])
    assert np.all(np.diff(held) > 0)


def test_integrator_output_falls_with_photocharge():
    assert Model(parameters()).integrator_output(1e-12) == pytest.approx(-0.5, rel=1e-9)


@pytest.mark.parametrize("cf", [2e-12, 8e-12])
def test_a_feedback_capacitor_twice_or_half_as_large_moves_the_step_by_two(cf):
    step = np.diff(Model(parameters(cf=cf)).transfer([0.0, 1e-12]))[0]
    assert step == pytest.approx(0.5 * SHARE * 4e-12 / cf, rel=1e-9)
    assert abs(step - 0.5 * SHARE) > 0.1


def test_finite_gain_takes_one_over_a_beta():
    channel = Model(parameters(gain_points=[1000.0, 1000.0, 1000.0], idark=1e-30))
    step = np.diff(channel.transfer([0.0, 1e-12]))[0]
    assert step == pytest.approx(0.5 * SHARE / (1 + 1 / (1000 * 0.25)), rel=1e-9)
    assert channel.ota_gain(0.3) == pytest.approx(1000.0)


def test_gain_falling_toward_the_swing_ends_bows_the_transfer():
    swing = np.linspace(-0.56, 0.56, 5)
    gains = 1 / (1e-4 + 2e-3 * swing ** 2)
    channel = Model(parameters(gain_swing=swing.tolist(), gain_points=gains.tolist(), idark=1e-30))
    assert channel.inverse_gain_coefficients == pytest.approx([1e-4, 2e-3, 0.0], abs=1e-10)
    # The summing node holds the integral of 1/A, so the error grows as v^3.
    assert channel.input_voltage(-0.5) == pytest.approx(-(1e-4 * 0.5 + 2e-3 * 0.125 / 3))
    assert np.max(np.abs(channel.inl())) > 1e-4


def test_injection_constant_and_slope():
    channel = Model(parameters(injection=[1e-3, -0.01, 0.0, 0.0], idark=1e-30))
    held = channel.transfer([0.0, 1e-12])
    assert held[0] == pytest.approx(1e-3 / 1.01, rel=1e-9)
    assert held[1] - held[0] == pytest.approx(0.5 * SHARE / 1.01, rel=1e-9)


def test_quadratic_injection_gives_its_endpoint_inl():
    c2 = 0.01
    channel = Model(parameters(injection=[0.0, 0.0, c2, 0.0], idark=1e-30))
    inl = channel.inl(levels=3)
    span = np.diff(channel.transfer([0.0, 1e-12]))[0]
    assert inl[1] == pytest.approx(-100 * c2 * span / 4, rel=0.02)


def test_dac_code_of_sign_zero_works_against_the_photocharge():
    channel = Model(parameters())
    held = [channel.transfer([0.0], code=code)[0] for code in (-5, 0, 5)]
    step = 2 * 5 * 11.6e-9 * 25 * TICK / 4e-12 * SHARE
    assert held[0] - held[1] == pytest.approx(step, rel=1e-9)
    assert held[1] - held[2] == pytest.approx(step, rel=1e-9)


def test_the_dark_window_halves_at_one_megasample():
    channel = Model(parameters())
    assert channel.transfer([0.0], rate=1e6)[0] == pytest.approx(channel.transfer([0.0])[0] / 2, rel=1e-9)


@pytest.mark.parametrize("code", [32, 2.5])
def test_trim_codes_outside_the_dac_fail(code):
    with pytest.raises(ModelError):
        Model(parameters()).dac_charge(code, TICK)


def test_a_diverging_equation_fails():
    with pytest.raises(ModelError):
        Model(parameters(injection=[0.0, 1.5, 0.0, 0.0])).transfer([1e-12])


# PARAMETERS

@pytest.mark.parametrize("name", ["cf", "beta", "cs", "injection", "noise", "gain_points"])
def test_missing_parameter_fails(name):
    values = parameters()
    del values[name]
    with pytest.raises(ModelError, match="missing"):
        Model(values)


@pytest.mark.parametrize("changes", [{"cf": -4e-12}, {"cs": 0.0}, {"cp": float("nan")}, {"beta": 1.2},
                                     {"gain_points": [1e4, -1e4, 1e4]}, {"idark": float("inf")},
                                     {"injection": [0.0, 0.0, 0.0]}, {"gain_swing": [0.0, 0.5]},
                                     {"noise": {"reset": 1e-9}}, {"cl": "2p"}])
def test_wrong_parameters_fail(changes):
    with pytest.raises(ModelError):
        Model(parameters(**changes))


def test_negative_noise_variance_fails():
    noise = {name: 1e-9 for name in model.NOISE_TERMS}
    noise["hold"] = -1e-9
    with pytest.raises(ModelError, match="positive"):
        Model(parameters(noise=noise))


def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "params.json"
    model.save(parameters(gain_points=np.array([1e4, 2e4, 1e4])), path, "test run")
    loaded, run = model.load(path)
    assert run == "test run"
    assert loaded["cf"].unit == "F"
    assert model.parameters_value(loaded, "gain_points") == [1e4, 2e4, 1e4]
    assert Model(loaded).transfer([1e-12])[0] == pytest.approx(Model(parameters(gain_points=[1e4, 2e4, 1e4])).transfer([1e-12])[0])


@pytest.mark.parametrize("name", ["model_params_garbled.json", "model_params_no_cp.json", "no_such_params.json"])
def test_bad_parameter_files_fail(name):
    with pytest.raises(ModelError):
        model.load(CASES / name)


# BLOCK FIGURES TO PARAMETERS

def test_capacitances_from_the_held_node_gains():
    cs, cp = model.capacitances(4 / 6.2, 2 / 6.2, 2e-12)
    assert cs == pytest.approx(4e-12)
    assert cp == pytest.approx(0.2e-12)


@pytest.mark.parametrize("gains", [(0.7, 0.35), (0.65, -0.3), (float("nan"), 0.3)])
def test_impossible_held_node_gains_fail(gains):
    with pytest.raises(ModelError):
        model.capacitances(*gains, 2e-12)


def test_injection_fit_recovers_its_polynomial():
    inputs = np.array([0.0, -0.125, -0.25, -0.375, -0.5])
    truth = np.array([2e-4, -0.013, 4e-3, -2e-3])
    share = -0.65
    held = share * inputs
    for _ in range(20):
        held = share * inputs + np.polynomial.polynomial.polyval(held, truth)
    assert model.fit_injection(inputs, held, share) == pytest.approx(truth, rel=1e-6, abs=1e-12)


def test_injection_fit_needs_five_levels():
    with pytest.raises(ModelError):
        model.fit_injection([0.0, -0.1, -0.2, -0.3], [0.0, 0.06, 0.12, 0.18], -0.6)


def test_sampling_noise_is_two_kt_over_cs_carried_by_the_share():
    expected = 2 * BOLTZMANN * 300.15 / 4e-12 * SHARE ** 2
    assert model.sampling_noise(4e-12, SHARE, 27.0) == pytest.approx(expected)
    assert math.sqrt(expected) == pytest.approx(29.1e-6, rel=0.01)


def test_flicker_share_of_a_known_spectrum():
    frequency = np.logspace(0, 9, 901)
    white, k = 1e-15, 1e-12
    psd = white + k / frequency
    # The white level read from 100 kHz to 1 MHz holds a little of the 1/f part.
    found = model.split_flicker(frequency, psd)
    assert found == pytest.approx(k * math.log(1e5), rel=0.03)


def test_flicker_split_needs_its_band():
    with pytest.raises(ModelError):
        model.split_flicker([1.0, 10.0, 100.0], [1e-12, 1e-13, 1e-14])


# NOISE AND DYNAMIC RANGE

def test_noise_total_is_the_root_sum():
    noise = dict(zip(model.NOISE_TERMS, [1e-9, 4e-9, 0.0, 4e-9, 1e-9, 2e-9, 4e-9]))
    noise["ota_flicker"] = 1e-30
    channel = Model(parameters(noise=noise))
    assert channel.noise_total() == pytest.approx(math.sqrt(16e-9))
    assert channel.noise_terms()["ota_thermal"] == pytest.approx(math.sqrt(4e-9))


def test_dynamic_range_of_a_noisy_sine():
    noise = {name: (50e-6) ** 2 / len(model.NOISE_TERMS) for name in model.NOISE_TERMS}
    channel = Model(parameters(noise=noise))
    signal = 0.25 * SHARE / math.sqrt(2)  # 0.5 pC amplitude
    expected = 20 * math.log10(signal / 50e-6)
    assert channel.dynamic_range(seed=1) == pytest.approx(expected, abs=0.5)
    assert channel.dynamic_range(seed=1) == channel.dynamic_range(seed=1)


def test_twice_the_noise_takes_six_decibels():
    quiet = Model(parameters(noise={name: 1e-9 for name in model.NOISE_TERMS}))
    loud = Model(parameters(noise={name: 4e-9 for name in model.NOISE_TERMS}))
    assert quiet.dynamic_range(seed=3) - loud.dynamic_range(seed=3) == pytest.approx(6.02, abs=0.01)


def test_sine_sharing_a_divisor_with_the_record_fails():
    with pytest.raises(ModelError):
        Model(parameters()).dynamic_range(seed=1, cycles=64)
