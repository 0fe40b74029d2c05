import numpy as np
import pytest

from ppgchannel.noise import BOLTZMANN, Term, combine, frozen_spectrum, ktc, sampled_variance


def _rc_spectrum(resistance, capacitance, temperature_c, points=400001, top=1e12):
    frequency = np.concatenate([[0.0], np.logspace(0, np.log10(top), points)])
    white = 4 * BOLTZMANN * (temperature_c + 273.15) * resistance
    return frequency, white / (1 + (2 * np.pi * frequency * resistance * capacitance) ** 2)


def test_rc_spectrum_integrates_to_ktc():
    frequency, psd = _rc_spectrum(1e3, 4e-12, 27)
    assert Term("rc", frequency, psd).variance() == pytest.approx(ktc(4e-12, 27), rel=2e-3)


def test_gain_scales_the_variance_by_its_square():
    frequency, psd = _rc_spectrum(1e3, 4e-12, 27)
    assert Term("rc", frequency, psd, gain=2 / 3).variance() == pytest.approx(ktc(4e-12, 27) * 4 / 9, rel=2e-3)


def test_difference_of_two_samples_doubles_white_noise():
    frequency, psd = _rc_spectrum(1e3, 4e-12, 27)
    plain = Term("rc", frequency, psd).variance()
    assert Term("rc", frequency, psd, delay=1.24e-6).variance() == pytest.approx(2 * plain, rel=1e-2)


def test_difference_removes_slow_noise():
    # 1/f noise from 1 Hz to 10 kHz is nearly gone from a difference taken 1.24 us apart.
    frequency = np.logspace(0, 4, 20001)
    psd = 1e-12 / frequency
    assert Term("flicker", frequency, psd, delay=1.24e-6).variance() < 1e-3 * Term("flicker", frequency, psd).variance()


def test_combine_is_root_sum_of_squares():
    total, each = combine({"a": 30e-6 ** 2, "b": 40e-6 ** 2})
    assert total == pytest.approx(50e-6)
    assert each == pytest.approx({"a": 30e-6, "b": 40e-6})


@pytest.mark.parametrize("variances", [{}, {"a": -1e-12}, {"a": float("nan")}])
def test_combine_rejects_bad_terms(variances):
    with pytest.raises(ValueError):
        combine(variances)


@pytest.mark.parametrize("frequency, psd", [([1.0], [1e-15]), ([1.0, 0.5], [1e-15, 1e-15]), ([1.0, 2.0], [1e-15, -1e-15]),
                                            ([1.0, 2.0], [1e-15, float("nan")]), ([1.0, 2.0, 3.0], [1e-15, 1e-15])])
def test_bad_spectra_fail(frequency, psd):
    with pytest.raises(ValueError):
        Term("bad", np.array(frequency), np.array(psd)).variance()


# RESET RELEASE

WHITE = np.linspace(0.0, 1e9, 100001)
FLAT = np.full_like(WHITE, 1e-18)


def test_output_opposite_the_summing_node_leaves_a_squared():
    # y = -x exactly, so the drop spectrum is zero and (1 + a) x + y = a x.
    frozen = frozen_spectrum(2.5, WHITE, FLAT, FLAT, np.zeros_like(WHITE))
    assert frozen == pytest.approx(2.5 ** 2 * FLAT, rel=1e-12)
    assert Term("reset", WHITE, frozen).variance() == pytest.approx(6.25 * 1e-18 * 1e9, rel=1e-9)


def test_uncorrelated_output_adds_with_gain_one():
    frozen = frozen_spectrum(2.0, WHITE, FLAT, 4 * FLAT, 5 * FLAT)
    assert frozen == pytest.approx((9 + 4) * FLAT, rel=1e-12)


def test_output_in_phase_with_the_summing_node_adds_in_amplitude():
    # y = 2x: the density is ((1 + a) + 2)^2 Sx.
    frozen = frozen_spectrum(1.5, WHITE, FLAT, 4 * FLAT, 9 * FLAT)
    assert frozen == pytest.approx(4.5 ** 2 * FLAT, rel=1e-12)


@pytest.mark.parametrize("drop", [10 * FLAT, FLAT * 0 - 1e-18])
def test_spectra_that_cannot_be_two_signals_and_their_sum_fail(drop):
    # The sum of x and y (1 and 4 units) can hold no more than 9 units and no less than 1.
    with pytest.raises(ValueError):
        frozen_spectrum(2.0, WHITE, FLAT, 4 * FLAT, drop)


def test_drop_below_the_difference_of_amplitudes_fails():
    with pytest.raises(ValueError, match="two signals and their sum"):
        frozen_spectrum(2.0, WHITE, FLAT, 4 * FLAT, 0.5 * FLAT)


@pytest.mark.parametrize("charge_gain_a", [0.0, -2.5, float("nan"), float("inf")])
def test_a_charge_gain_that_is_not_positive_fails(charge_gain_a):
    with pytest.raises(ValueError, match="charge gain a"):
        frozen_spectrum(charge_gain_a, WHITE, FLAT, FLAT, np.zeros_like(WHITE))


@pytest.mark.parametrize("which", range(3))
def test_reset_spectra_on_unequal_grids_fail(which):
    spectra = [FLAT, FLAT, np.zeros_like(WHITE)]
    spectra[which] = spectra[which][:-1]
    with pytest.raises(ValueError, match="points"):
        frozen_spectrum(2.0, WHITE, *spectra)


@pytest.mark.parametrize("which", range(3))
def test_a_garbled_reset_spectrum_fails(which):
    spectra = [FLAT.copy(), FLAT.copy(), np.zeros_like(WHITE)]
    spectra[which][7] = float("nan")
    with pytest.raises(ValueError):
        frozen_spectrum(2.0, WHITE, *spectra)


# ONE SOURCE AT RELEASE AND SAMPLE
# The OTA's input noise S reaches the sample as (1 + a) S and the release as a S, 1.24 us apart,
# so the held variance is the integral of |(1 + a) - a exp(-j 2 pi f T)|^2 S.

DELAY = 1.24e-6


def _closed_form_white(charge_gain_a, density, top, delay):
    gain = 1 + charge_gain_a
    return density * ((gain ** 2 + charge_gain_a ** 2) * top
                      - 2 * gain * charge_gain_a * np.sin(2 * np.pi * top * delay) / (2 * np.pi * delay))


def test_white_source_matches_the_closed_form():
    a = 2.87
    found = sampled_variance(WHITE, (1 + a) ** 2 * FLAT, a ** 2 * FLAT, DELAY)
    assert found == pytest.approx(_closed_form_white(a, 1e-18, 1e9, DELAY), rel=1e-6)


def test_white_source_well_above_one_over_t_adds_as_two_terms():
    # Band to 1 GHz against 1/T = 0.8 MHz: the cross term is below 1/(pi F T) = 2.6e-4 of the sum.
    a = 2.87
    sample, release = (1 + a) ** 2 * FLAT, a ** 2 * FLAT
    uncorrelated = np.trapezoid(sample + release, WHITE)
    assert sampled_variance(WHITE, sample, release, DELAY) == pytest.approx(uncorrelated, rel=1e-3)


def test_flicker_source_shrinks_to_the_one_over_f_closed_form():
    # |(1 + a) - a exp(-j w T)|^2 tends to 1 well below 1/T, so 1/f noise from 1 Hz to 10 kHz keeps
    # about 1/((1 + a)^2 + a^2) of its uncorrelated sum.
    a = 2.87
    frequency = np.logspace(0, 4, 40001)
    psd = 1e-12 / frequency
    weight = np.abs((1 + a) - a * np.exp(-2j * np.pi * frequency * DELAY)) ** 2
    expected = np.trapezoid(weight * psd, frequency)
    found = sampled_variance(frequency, (1 + a) ** 2 * psd, a ** 2 * psd, DELAY)
    assert found == pytest.approx(expected, rel=1e-9)
    uncorrelated = np.trapezoid(((1 + a) ** 2 + a ** 2) * psd, frequency)
    assert found < 1.05 * uncorrelated / ((1 + a) ** 2 + a ** 2)
    assert found == pytest.approx(1e-12 * np.log(1e4), rel=1e-3)


def test_equal_views_of_slow_noise_cancel():
    frequency = np.logspace(0, 4, 20001)
    psd = 1e-12 / frequency
    assert sampled_variance(frequency, psd, psd, DELAY) < 1e-3 * np.trapezoid(2 * psd, frequency)


@pytest.mark.parametrize("delay", [0.0, -DELAY, float("nan")])
def test_a_delay_that_is_not_positive_fails(delay):
    with pytest.raises(ValueError, match="delay"):
        sampled_variance(WHITE, FLAT, FLAT, delay)


def test_sample_and_release_on_unequal_grids_fail():
    with pytest.raises(ValueError, match="frequency points"):
        sampled_variance(WHITE, FLAT, FLAT[:-1], DELAY)


def test_ktc_value_and_bad_capacitance():
    assert np.sqrt(ktc(1e-12, 27)) == pytest.approx(64.4e-6, rel=1e-3)
    with pytest.raises(ValueError):
        ktc(0.0, 27)
