"""Held-output noise estimated from .noise spectra of each phase of the frame.

ngspice has no periodic noise analysis, so each switch state of the frame is solved as a linear
circuit and its output spectrum weighted by how that phase's noise reaches the held sample. The result
is an estimate, not a simulation of the sampled circuit.
"""

import dataclasses

import numpy as np

BOLTZMANN = 1.380649e-23


@dataclasses.dataclass
class Term:
    """One noise contribution: a spectrum at the node whose value a switch freezes, and its path to the held output.

    psd is in V^2/Hz at frequency (Hz). gain is the voltage gain from that node to the held output.
    With delay set, the term is a difference of two samples delay apart (reset and sample), so the
    spectrum is weighted by |1 - exp(-j 2 pi f delay)|^2 = 4 sin^2(pi f delay).
    """

    name: str
    frequency: np.ndarray
    psd: np.ndarray
    gain: float = 1.0
    delay: float = 0.0

    def variance(self):
        frequency = np.asarray(self.frequency, dtype=float)
        psd = np.asarray(self.psd, dtype=float)
        if frequency.ndim != 1 or frequency.size < 2 or frequency.shape != psd.shape:
            raise ValueError(f"{self.name}: frequency and spectrum must be two equal lists of two or more points")
        if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(psd))):
            raise ValueError(f"{self.name}: the spectrum holds a value that is not finite")
        if np.any(np.diff(frequency) <= 0) or frequency[0] < 0:
            raise ValueError(f"{self.name}: frequencies must rise from zero or above")
        if np.any(psd < 0):
            raise ValueError(f"{self.name}: a spectral density is negative")
        weight = 4 * np.sin(np.pi * frequency * self.delay) ** 2 if self.delay else 1.0
        return self.gain ** 2 * np.trapezoid(psd * weight, frequency)


def _checked(name, frequency, *spectra):
    frequency = np.asarray(frequency, dtype=float)
    spectra = [np.asarray(psd, dtype=float) for psd in spectra]
    Term(name, frequency, spectra[0]).variance()
    for psd in spectra[1:]:
        if psd.shape != frequency.shape:
            raise ValueError(f"{name}: the spectra have different frequency points")
        Term(name, frequency, psd).variance()
    return frequency, spectra


def frozen_spectrum(charge_gain_a, frequency, summing, output, drop):
    """Density (V^2/Hz) of the charge that the reset release leaves on the summing nodes, over Cf.

    Each island holds C_sum v(pd) + Cf (v(pd) - v(out)) at the release, so with the feedback capacitors
    crossed the differential output later moves by (1 + a) x + y, with x the summing nodes' and y the
    outputs' differential voltage in the reset state and a = C_sum/Cf. summing, output and drop are the
    densities of x, y and x + y; the last gives the real part of their cross density.
    """
    if not (np.isfinite(charge_gain_a) and charge_gain_a > 0):
        raise ValueError(f"the charge gain a must be positive, not {charge_gain_a}")
    frequency, (summing, output, drop) = _checked("reset", frequency, summing, output, drop)
    cross = (drop - summing - output) / 2
    if np.any(np.abs(cross) > np.sqrt(summing * output) * (1 + 1e-6) + 1e-40):
        raise ValueError("reset: the three spectra are not of two signals and their sum")
    gain = 1 + charge_gain_a
    frozen = gain ** 2 * summing + output + 2 * gain * cross
    return np.clip(frozen, 0.0, None)


def sampled_variance(frequency, sample, release, delay):
    """Variance of s(t) - r(t - delay) for two views of one source: s as the sample sees it, r as the release
    froze it, with their densities given. The two are taken as fully coherent and in phase, so the cross
    term is 2 sqrt(sample release) cos(2 pi f delay): slow noise cancels, and noise well above 1/delay
    adds as two independent terms.
    """
    frequency, (sample, release) = _checked("sampled", frequency, sample, release)
    if not (np.isfinite(delay) and delay > 0):
        raise ValueError(f"the delay must be positive, not {delay}")
    density = sample + release - 2 * np.sqrt(sample * release) * np.cos(2 * np.pi * frequency * delay)
    return float(np.trapezoid(np.clip(density, 0.0, None), frequency))


def ktc(capacitance, temperature_c):
    """Variance of kT/C noise on one capacitor, in V^2."""
    if capacitance <= 0:
        raise ValueError("a capacitance must be positive")
    return BOLTZMANN * (temperature_c + 273.15) / capacitance


def combine(variances):
    """Root sum of squares of named variances, in V rms, with each term's own rms."""
    terms = {name: float(value) for name, value in variances.items()}
    if not terms:
        raise ValueError("no noise terms to combine")
    for name, value in terms.items():
        if not np.isfinite(value) or value < 0:
            raise ValueError(f"noise term {name} is not a non-negative variance: {value}")
    return float(np.sqrt(sum(terms.values()))), {name: float(np.sqrt(value)) for name, value in terms.items()}
