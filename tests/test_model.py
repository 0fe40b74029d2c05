import math

import numpy as np
import pytest

from conftest import CASES
from ppgchannel import model
from ppgchannel.model import Model, ModelError
from ppgchannel.noise import BOLTZMANN

TICK = 40e-9
DARK = 20e-9 * 31 * TICK  # 24.8 fC


def spectra(summing=0.0, output=0.0, drop=0.0, integrate=0.0, frequency=(0.0, 1e9)):
    """Flat densities (V^2/Hz) over the frequency points."""
    frequency = list(frequency)
    return {"frequency": frequency, "summing": [summing] * len(frequency), "output": [output] * len(frequency),
            "drop": [drop] * len(frequency), "integrate": [integrate] * len(frequency)}


def parameters(**changes):
    """Cf = Cs = 4 pF, CL = 2 pF, Cp = 0.2 pF, a = 3 (beta 0.25), an OTA gain of 1e12, no injection, no
    dark lag, silent reset and integrate states."""
    values = {
        "cf": 4e-12, "charge_gain_a": 3.0, "gain_swing": [-0.56, 0.0, 0.56], "gain_points": [1e12, 1e12, 1e12],
        "out_reset": 0.0, "idark": 20e-9, "dark_lag": 0.0, "dac_unit": 11.6e-9, "cs": 4e-12, "cl": 2e-12, "cp": 0.2e-12,
        "injection": [0.0, 0.0, 0.0, 0.0], "temperature": 27.0,
        "noise": {name: 1e-9 for name in model.MEASURED_NOISE}, "noise_spectra": spectra(),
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


def test_feedback_factor_is_one_over_one_plus_a():
    assert Model(parameters(charge_gain_a=2.874)).beta == pytest.approx(1 / 3.874)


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


@pytest.mark.parametrize("lag", [40e-9, -40e-9])
def test_the_dark_lag_moves_the_zero_level_alone(lag):
    # 40 ns of the 1.24 us window is 0.258 mV held, down for a lag and up for a lead
    ideal, lagging = Model(parameters()), Model(parameters(dark_lag=lag))
    expected = 2 * 20e-9 * (31 * TICK - lag) / 4e-12 * SHARE
    assert lagging.transfer([0.0])[0] == pytest.approx(expected, rel=1e-9)
    assert ideal.transfer([0.0])[0] - lagging.transfer([0.0])[0] == pytest.approx(lag / 1.24e-6 * 12.4e-3 * SHARE, rel=1e-9)
    assert np.diff(lagging.transfer([0.0, 1e-12]))[0] == pytest.approx(np.diff(ideal.transfer([0.0, 1e-12]))[0], rel=1e-9)


def test_the_dark_lag_stays_a_time_at_one_megasample():
    channel = Model(parameters(dark_lag=40e-9))
    assert channel.transfer([0.0], rate=1e6)[0] == pytest.approx(2 * 20e-9 * 580e-9 / 4e-12 * SHARE, rel=1e-9)


def test_a_dark_lag_as_long_as_the_window_fails():
    channel = Model(parameters(dark_lag=0.7e-6))
    assert channel.transfer([0.0])[0] > 0
    with pytest.raises(ModelError, match="window"):
        channel.transfer([0.0], rate=1e6)


@pytest.mark.parametrize("code", [32, 2.5])
def test_trim_codes_outside_the_dac_fail(code):
    with pytest.raises(ModelError):
        Model(parameters()).dac_charge(code, TICK)


def test_a_diverging_equation_fails():
    with pytest.raises(ModelError):
        Model(parameters(injection=[0.0, 1.5, 0.0, 0.0])).transfer([1e-12])


# PARAMETERS

@pytest.mark.parametrize("name", ["cf", "charge_gain_a", "cs", "injection", "noise", "noise_spectra", "gain_points",
                                  "dark_lag"])
def test_missing_parameter_fails(name):
    values = parameters()
    del values[name]
    with pytest.raises(ModelError, match="missing"):
        Model(values)


@pytest.mark.parametrize("changes", [{"cf": -4e-12}, {"cs": 0.0}, {"cp": float("nan")}, {"charge_gain_a": 0.0},
                                     {"charge_gain_a": -0.5}, {"gain_points": [1e4, -1e4, 1e4]}, {"idark": float("inf")},
                                     {"injection": [0.0, 0.0, 0.0]}, {"gain_swing": [0.0, 0.5]},
                                     {"noise": {"hold": 1e-9}}, {"cl": "2p"}, {"dark_lag": float("nan")},
                                     {"dark_lag": "40n"}])
def test_wrong_parameters_fail(changes):
    with pytest.raises(ModelError):
        Model(parameters(**changes))


def test_negative_noise_variance_fails():
    noise = {name: 1e-9 for name in model.MEASURED_NOISE}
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


def test_dark_lag_from_the_step_across_cs():
    # 20 nA for 1.2 us through 2/Cf = 0.5 V/pC is 12 mV, so 40 ns of the 1.24 us window are missing
    assert model.dark_lag(-12e-3, 20e-9, 4e-12, 1.24e-6) == pytest.approx(40e-9, rel=1e-9)
    assert model.dark_lag(-12.8e-3, 20e-9, 4e-12, 1.24e-6) == pytest.approx(-40e-9, rel=1e-9)
    assert model.dark_lag(-24e-3, 20e-9, 2e-12, 1.24e-6) == pytest.approx(40e-9, rel=1e-9)


@pytest.mark.parametrize("arguments", [(12e-3, 20e-9, 4e-12, 1.24e-6), (0.0, 20e-9, 4e-12, 1.24e-6),
                                       (float("nan"), 20e-9, 4e-12, 1.24e-6), (-12.0, 20e-9, 4e-12, 1.24e-6),
                                       (-12e-3, 0.0, 4e-12, 1.24e-6), (-12e-3, 20e-9, -4e-12, 1.24e-6),
                                       (-12e-3, 20e-9, 4e-12, float("inf"))])
def test_impossible_dark_steps_fail(arguments):
    with pytest.raises(ModelError):
        model.dark_lag(*arguments)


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


# NOISE AND DYNAMIC RANGE

WHITE = np.linspace(0.0, 1e9, 100001).tolist()


def test_reset_term_is_carried_by_a():
    # Output exactly minus the summing node in reset: (1 + a) x + y = a x.
    channel = Model(parameters(noise_spectra=spectra(summing=1e-18, output=1e-18, frequency=WHITE)))
    expected = SHARE ** 2 * 3.0 ** 2 * 1e-18 * 1e9
    assert channel.noise_variances()["reset"] == pytest.approx(expected, rel=1e-9)


def test_ota_noise_through_the_correlated_weighting():
    # The OTA's noise S as (1 + a) S at the sample and a S at the release, 31 ticks apart: the integral
    # of |(1 + a) - a exp(-j 2 pi f T)|^2 S, which for white S to F has a closed form.
    a, density, top = 3.0, 1e-18, 1e9
    found = Model(parameters(noise_spectra=spectra(summing=density, output=density,
                                                   integrate=(1 + a) ** 2 * density, frequency=WHITE)))
    for rate, delay in ((500e3, 31 * 40e-9), (1e6, 31 * 20e-9)):
        expected = density * (((1 + a) ** 2 + a ** 2) * top
                               - 2 * a * (1 + a) * np.sin(2 * np.pi * top * delay) / (2 * np.pi * delay))
        variances = found.noise_variances(rate)
        assert variances["sampled"] == pytest.approx(SHARE ** 2 * expected, rel=1e-6)
        assert variances["correlation"] == pytest.approx(variances["sampled"] - variances["reset"] - variances["ota"])


def test_slow_noise_keeps_one_part_in_both_views():
    # 1/f density at the summing node with gains (1 + a) and a: well below 1/T only the difference, one
    # part of the density, stays.
    frequency = np.logspace(0, 4, 20001)
    density = (1e-12 / frequency).tolist()
    table = {"frequency": frequency.tolist(), "summing": density, "output": density, "drop": [0.0] * len(density),
             "integrate": (16 * 1e-12 / frequency).tolist()}
    variances = Model(parameters(noise_spectra=table)).noise_variances()
    assert variances["sampled"] == pytest.approx(SHARE ** 2 * 1e-12 * math.log(1e4), rel=1e-3)
    assert variances["sampled"] < (variances["reset"] + variances["ota"]) / 20


def test_noise_total_is_the_root_sum_of_sampled_and_the_measured_terms():
    noise = {"dac": 1e-9, "hold": 4e-9, "adc_reset": 2e-9}
    channel = Model(parameters(noise=noise, noise_spectra=spectra(summing=1e-18, output=1e-18, integrate=16e-18,
                                                                  frequency=WHITE)))
    sampled = channel.noise_variances()["sampled"]
    assert channel.noise_total() == pytest.approx(math.sqrt(sampled + 7e-9))
    assert channel.noise_terms()["hold"] == pytest.approx(math.sqrt(4e-9))
    assert channel.noise_terms()["cs_sampling"] == pytest.approx(math.sqrt(model.sampling_noise(4e-12, SHARE, 27.0)))


@pytest.mark.parametrize("change", [
    lambda table: table.pop("drop"),
    lambda table: table["integrate"].pop(),
    lambda table: table["summing"].__setitem__(0, "1e-18"),
    lambda table: table["output"].__setitem__(1, float("nan")),
    lambda table: table["summing"].__setitem__(1, -1e-18),
    lambda table: table["frequency"].reverse(),
    lambda table: table["drop"].__setitem__(0, 9e-18),
])
def test_garbled_noise_spectra_fail(change):
    table = spectra(summing=1e-18, output=1e-18, integrate=1e-18)
    change(table)
    with pytest.raises(ModelError):
        Model(parameters(noise_spectra=table))


def test_dynamic_range_of_a_noisy_sine():
    noise = {name: (50e-6) ** 2 / 3 for name in model.MEASURED_NOISE}
    channel = Model(parameters(noise=noise))
    signal = 0.25 * SHARE / math.sqrt(2)  # 0.5 pC amplitude
    expected = 20 * math.log10(signal / 50e-6)
    assert channel.dynamic_range(seed=1) == pytest.approx(expected, abs=0.5)
    assert channel.dynamic_range(seed=1) == channel.dynamic_range(seed=1)


def test_twice_the_noise_takes_six_decibels():
    quiet = Model(parameters(noise={name: 1e-9 for name in model.MEASURED_NOISE},
                             noise_spectra=spectra(summing=1e-18, output=1e-18, integrate=1e-18)))
    loud = Model(parameters(noise={name: 4e-9 for name in model.MEASURED_NOISE},
                            noise_spectra=spectra(summing=4e-18, output=4e-18, integrate=4e-18)))
    assert quiet.dynamic_range(seed=3) - loud.dynamic_range(seed=3) == pytest.approx(6.02, abs=0.01)


def test_sine_sharing_a_divisor_with_the_record_fails():
    with pytest.raises(ModelError):
        Model(parameters()).dynamic_range(seed=1, cycles=64)
