import numpy as np
import pytest

from ppgchannel.noise import BOLTZMANN, Term, combine, ktc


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


def test_ktc_value_and_bad_capacitance():
    assert np.sqrt(ktc(1e-12, 27)) == pytest.approx(64.4e-6, rel=1e-3)
    with pytest.raises(ValueError):
        ktc(0.0, 27)
