"""Behavioural model of the channel: the held sample from the photocharge, with parameters from block benches."""

import dataclasses
import json
import math
from pathlib import Path

import numpy as np

from . import noise
from .measure import endpoint_inl
from .noise import BOLTZMANN

TICKS_PER_FRAME = 50
DARK_TICKS = 31  # reset release to the sampling instant
GATE_TICKS = 25  # led and the DAC gate, ticks 7 to 32
HELD_FULL_SCALE = 1 / 3  # V, 1 pC through 2/Cf and Cs/(Cs + CL)
FULL_SCALE_CHARGE = 1e-12
NOISE_TERMS = ("sampled", "dac", "hold", "adc_reset")  # the root sum
NOISE_PARTS = ("reset", "ota", "cs_sampling")  # inside sampled
MEASURED_NOISE = ("dac", "hold", "adc_reset")
NOISE_SPECTRA = ("frequency", "summing", "output", "drop", "integrate")


class ModelError(ValueError):
    """A parameter is missing, not finite or of the wrong sign, or an equation has no solution."""


@dataclasses.dataclass(frozen=True)
class Parameter:
    value: object
    unit: str
    source: str


# PARAMETER SET
# name: (unit, the simulation it comes from, the sign it must have: +1 positive, 0 any)
SCHEMA = {
    "cf": ("F", "gain deck: feedback capacitance from the closed-loop charge gain at 100 kHz", 1),
    "charge_gain_a": ("1", "noise integrate deck: summing nodes' capacitance over Cf, current probe into the outputs at 100 kHz", 1),
    "gain_swing": ("V", "gain deck: differential output of each swing point", 0),
    "gain_points": ("V/V", "gain deck: OTA DC gain at each swing point, 1 Hz", 1),
    "out_reset": ("V", "gain deck: differential output with no photocurrent (integrator offset)", 0),
    "idark": ("A", "bench photodiode dark current", 1),
    "dark_lag": ("s", "dark deck: delay of the voltage across Cs behind the dark current's charge at the sampling instant", 0),
    "dac_unit": ("A", "gain deck: trim DAC unit current into a vcm-level summing node", 1),
    "cs": ("F", "noise hold deck: sampling capacitance from the held and load gains", 1),
    "cl": ("F", "bench ADC load per side", 1),
    "cp": ("F", "noise hold deck: parasitic capacitance of the held node", 1),
    "injection": ("V, 1, 1/V, 1/V^2", "sampler deck: held error against Cs/(Cs + CL + Cp), cubic in the held voltage", 0),
    "noise": ("V^2", "noise decks and estimate: the DAC, hold loop and ADC reset terms at the held output", 1),
    "noise_spectra": ("Hz, V^2/Hz", "noise reset deck: summing nodes, outputs and their sum; integrate deck: across Cs", 0),
    "temperature": ("C", "corner", 0),
}


def check(parameters):
    """Every parameter of SCHEMA present, finite and of its sign; raises ModelError otherwise."""
    for name, (_, _, sign) in SCHEMA.items():
        if name not in parameters:
            raise ModelError(f"parameter {name} is missing")
        value = parameters[name].value if isinstance(parameters[name], Parameter) else parameters[name]
        if name == "noise_spectra":
            check_spectra(value)
            continue
        values = list(value.values()) if isinstance(value, dict) else np.atleast_1d(value).tolist()
        if not values:
            raise ModelError(f"parameter {name} is empty")
        for item in values:
            if isinstance(item, bool) or not isinstance(item, (int, float)) or not math.isfinite(item):
                raise ModelError(f"parameter {name} is not a finite number: {item!r}")
            if sign > 0 and item <= 0:
                raise ModelError(f"parameter {name} must be positive, not {item}")
    swing, points = parameters_value(parameters, "gain_swing"), parameters_value(parameters, "gain_points")
    if len(swing) != len(points) or len(swing) < 3:
        raise ModelError("the gain table needs three or more swing points, each with one gain")
    if len(parameters_value(parameters, "injection")) != 4:
        raise ModelError("the injection polynomial needs four coefficients")
    missing = set(MEASURED_NOISE) - set(parameters_value(parameters, "noise"))
    if missing:
        raise ModelError(f"noise terms missing: {', '.join(sorted(missing))}")


def check_spectra(spectra):
    if not isinstance(spectra, dict):
        raise ModelError("parameter noise_spectra is not a table of spectra")
    missing = set(NOISE_SPECTRA) - set(spectra)
    if missing:
        raise ModelError(f"noise spectra missing: {', '.join(sorted(missing))}")
    for name in NOISE_SPECTRA:
        values = spectra[name]
        if isinstance(values, np.ndarray):
            values = values.tolist()
        if not isinstance(values, list) or len(values) != len(spectra["frequency"]) or len(values) < 2:
            raise ModelError(f"noise spectrum {name} is not a list as long as the frequencies")
        for item in values:
            if isinstance(item, bool) or not isinstance(item, (int, float)) or not math.isfinite(item):
                raise ModelError(f"noise spectrum {name} holds {item!r}, not a finite number")


def parameters_value(parameters, name):
    item = parameters[name]
    return item.value if isinstance(item, Parameter) else item


class Model:
    """The channel's equations with one checked parameter set."""

    def __init__(self, parameters):
        check(parameters)
        self.parameters = {name: parameters_value(parameters, name) for name in SCHEMA}
        value = self.parameters
        self.cf, self.charge_gain_a = float(value["cf"]), float(value["charge_gain_a"])
        self.beta = 1 / (1 + self.charge_gain_a)  # Cf/(Cf + C_sum)
        self.idark, self.dac_unit = float(value["idark"]), float(value["dac_unit"])
        self.dark_lag = float(value["dark_lag"])
        self.cs, self.cl, self.cp = float(value["cs"]), float(value["cl"]), float(value["cp"])
        self.out_reset = float(value["out_reset"])
        self.injection_coefficients = np.array(value["injection"], dtype=float)
        self.inverse_gain_coefficients = fit_inverse_gain(value["gain_swing"], value["gain_points"])
        self.spectra = {name: np.asarray(value["noise_spectra"][name], dtype=float) for name in NOISE_SPECTRA}
        self.temperature = float(value["temperature"])
        self.noise_variances()

    # INTEGRATOR

    def inverse_gain(self, swing):
        """1/A(v), an even polynomial in the differential output v."""
        e0, e2, e4 = self.inverse_gain_coefficients
        return e0 + e2 * swing ** 2 + e4 * swing ** 4

    def ota_gain(self, swing):
        return 1 / self.inverse_gain(swing)

    def input_voltage(self, swing):
        """Summing-node voltage that holds the output at v: the integral of 1/A(v) from zero."""
        e0, e2, e4 = self.inverse_gain_coefficients
        return e0 * swing + e2 * swing ** 3 / 3 + e4 * swing ** 5 / 5

    def dark_charge(self, tick):
        """Dark charge that Cs holds at the sampling instant: the window less the lag of the loop and the
        S2S path behind a ramp, net of the level that the dark current leaves in reset."""
        window = DARK_TICKS * tick
        if window <= self.dark_lag:
            raise ModelError(f"the dark lag of {1e9 * self.dark_lag:.1f} ns is not shorter than the {1e9 * window:.1f} ns window")
        return self.idark * (window - self.dark_lag)

    def dac_charge(self, code, tick):
        """Charge of trim code -31 to 31; a positive code (sign bit 0) feeds pd_p, against the photocharge."""
        if abs(code) > 31 or int(code) != code:
            raise ModelError(f"trim code {code} is outside -31 to 31")
        return -code * self.dac_unit * GATE_TICKS * tick

    def integrator_output(self, charge):
        """Differential output at the sampling instant for the charge taken from pd_p.

        To first order the step is -2Q/Cf (1 - 1/(A(v) beta)); here Cf vo + (Cf/beta) vi = -2Q is
        solved with vi the integral of 1/A over the output's own path from its reset level.
        """
        ideal = self.out_reset - 2 * np.asarray(charge, dtype=float) / self.cf
        start = self.input_voltage(self.out_reset)
        return solve(lambda output: ideal - (self.input_voltage(output) - start) / self.beta, ideal)

    # SAMPLER

    def held_share(self):
        """-Cs/(Cs + CL + Cp): the held differential per volt of integrator output, sign included."""
        return -self.cs / (self.cs + self.cl + self.cp)

    def injection(self, held):
        c0, c1, c2, c3 = self.injection_coefficients
        return c0 + c1 * held + c2 * held ** 2 + c3 * held ** 3

    def held(self, output):
        """hold_p - hold_n for the integrator output at the sampling instant."""
        shared = self.held_share() * np.asarray(output, dtype=float)
        return solve(lambda held: shared + self.injection(held), shared)

    # WHOLE CHANNEL

    def transfer(self, charges, rate=500e3, code=0):
        """Held differential for each photocharge (C) at a frame rate (S/s), dark charge and trim included."""
        tick = tick_of(rate)
        total = np.asarray(charges, dtype=float) + self.dark_charge(tick) + self.dac_charge(code, tick)
        return self.held(self.integrator_output(total))

    def inl(self, rate=500e3, levels=17):
        """Endpoint-fit INL (% of the end-point span) of a 0 to 1 pC ramp."""
        charges = np.linspace(0, FULL_SCALE_CHARGE, levels)
        return endpoint_inl(np.arange(levels), self.transfer(charges, rate))

    # NOISE
    # The reset release leaves (1 + a) x + y on the summing nodes' islands, x and y being the summing
    # nodes' and outputs' voltages in reset, and it reaches the output once the loop pulls the nodes
    # back. The OTA's noise is in that and in the sample T later, with opposite signs.

    def frozen_density(self):
        """Density of (1 + a) x + y at the integrator output (V^2/Hz)."""
        spectrum = self.spectra
        return noise.frozen_spectrum(self.charge_gain_a, spectrum["frequency"], spectrum["summing"],
                                     spectrum["output"], spectrum["drop"])

    def noise_variances(self, rate=500e3):
        """Every term and part at the held output (V^2); the correlation is sampled less reset and ota."""
        share = self.held_share() ** 2
        frequency, integrate = self.spectra["frequency"], self.spectra["integrate"]
        try:
            frozen = self.frozen_density()
            reset = share * noise.Term("reset", frequency, frozen).variance()
            ota = share * noise.Term("integrate", frequency, integrate).variance()
            sampled = share * noise.sampled_variance(frequency, integrate, frozen, DARK_TICKS * tick_of(rate))
        except ValueError as error:
            raise ModelError(str(error)) from None
        variances = {name: float(self.parameters["noise"][name]) for name in MEASURED_NOISE}
        variances.update(reset=reset, ota=ota, sampled=sampled, correlation=sampled - reset - ota,
                         cs_sampling=sampling_noise(self.cs, self.held_share(), self.temperature))
        return variances

    def noise_terms(self, rate=500e3):
        """rms of each term of the total and of each part of sampled, at the held output (V)."""
        variances = self.noise_variances(rate)
        return {name: math.sqrt(variances[name]) for name in NOISE_TERMS + NOISE_PARTS}

    def noise_total(self, rate=500e3):
        variances = self.noise_variances(rate)
        return math.sqrt(sum(variances[name] for name in NOISE_TERMS))

    def dynamic_range(self, seed, points=1024, cycles=67, rate=500e3):
        """dr_db of a full-scale sine of photocharge, 0 to 1 pC, with the noise total drawn from seed."""
        return dynamic_range(self.transfer, self.noise_total(rate), seed, points, cycles, rate)


# EQUATION HELPERS

def tick_of(rate):
    if not (math.isfinite(rate) and rate > 0):
        raise ModelError(f"the frame rate must be positive, not {rate}")
    return 1 / (TICKS_PER_FRAME * rate)


def solve(update, start, tolerance=1e-12, iterations=50):
    """Fixed point of x = update(x). The loop-gain and injection terms change x by parts per
    thousand, so a few steps converge; failing to converge is an error, never a result."""
    value = np.asarray(start, dtype=float)
    for _ in range(iterations):
        following = update(value)
        if not np.all(np.isfinite(following)):
            raise ModelError("the model's equation diverged")
        if np.max(np.abs(following - value)) < tolerance:
            return following
        value = following
    raise ModelError("the model's equation did not converge")


def fit_inverse_gain(swing, gains):
    """Least-squares e0, e2, e4 of 1/A(v) = e0 + e2 v^2 + e4 v^4 over the swing points."""
    swing, gains = np.asarray(swing, dtype=float), np.asarray(gains, dtype=float)
    basis = np.column_stack([np.ones_like(swing), swing ** 2, swing ** 4])
    coefficients, *_ = np.linalg.lstsq(basis, 1 / gains, rcond=None)
    return coefficients


def capacitances(held_gain, load_gain, load):
    """Cs and Cp from the held node's two gains, Cs/(Cs + CL + Cp) and CL/(Cs + CL + Cp), and CL."""
    for name, value in (("held gain", held_gain), ("load gain", load_gain), ("load", load)):
        if not (math.isfinite(value) and value > 0):
            raise ModelError(f"the {name} must be positive, not {value}")
    if held_gain + load_gain >= 1:
        raise ModelError(f"the held and load gains add up to {held_gain + load_gain:.4f}, so the parasitic is not positive")
    total = load / load_gain
    return held_gain * total, total * (1 - held_gain - load_gain)


def dark_lag(cs_step, idark, cf, window):
    """The window less the time in which idark gives the dark deck's step across Cs through 2/Cf."""
    for name, value in (("dark current", idark), ("feedback capacitance", cf), ("window", window)):
        if not (math.isfinite(value) and value > 0):
            raise ModelError(f"the {name} must be positive, not {value}")
    if not (math.isfinite(cs_step) and cs_step < 0):
        raise ModelError(f"the dark current must lower the voltage across Cs, not move it by {cs_step}")
    reached = -cs_step * cf / (2 * idark)
    if reached > 2 * window:
        raise ModelError(f"the dark deck's step needs {1e9 * reached:.1f} ns of dark current, over twice the {1e9 * window:.1f} ns window")
    return window - reached


def fit_injection(inputs, held, share):
    """c0 to c3 of the held error against share x input, as a cubic in the held voltage."""
    inputs, held = np.asarray(inputs, dtype=float), np.asarray(held, dtype=float)
    if inputs.size < 5 or inputs.size != held.size:
        raise ModelError("the injection fit needs five or more levels, each with one held value")
    error = held - share * inputs
    return np.polyfit(held, error, 3)[::-1]


def sampling_noise(cs, share, temperature_c):
    """2kT/Cs of the two sampling capacitors carried to the held output (V^2)."""
    return 2 * BOLTZMANN * (temperature_c + 273.15) / cs * share ** 2


def dynamic_range(transfer, noise_rms, seed, points=1024, cycles=67, rate=500e3):
    """20 log10 of the sine's rms over the rms of everything else, after a fit at the known frequency."""
    if math.gcd(points, cycles) != 1:
        raise ModelError("the sine must fall on no common divisor of the record, so cycles and points are coprime")
    index = np.arange(points)
    phase = 2 * np.pi * cycles * index / points
    charges = FULL_SCALE_CHARGE / 2 * (1 + np.sin(phase))
    generator = np.random.default_rng(seed)
    held = transfer(charges, rate) + generator.normal(0.0, noise_rms, points)
    basis = np.column_stack([np.ones(points), np.sin(phase), np.cos(phase)])
    coefficients, *_ = np.linalg.lstsq(basis, held, rcond=None)
    signal = math.hypot(coefficients[1], coefficients[2]) / math.sqrt(2)
    rest = held - basis @ coefficients
    return 20 * math.log10(signal / math.sqrt(np.mean(rest ** 2)))


# PARAMETER FILES

def save(parameters, path, run):
    """JSON of every parameter with its unit and source, and the run that made it."""
    record = {"run": run, "parameters": {}}
    for name, (unit, source, _) in SCHEMA.items():
        value = parameters_value(parameters, name)
        if isinstance(value, np.ndarray):
            value = value.tolist()
        if isinstance(value, dict):
            value = {key: item.tolist() if isinstance(item, np.ndarray) else item for key, item in value.items()}
        record["parameters"][name] = {"value": value, "unit": unit, "source": source}
    Path(path).write_text(json.dumps(record, indent=1) + "\n")


def load(path):
    """Parameters and the run's name from a file that save wrote; garbled or missing entries raise."""
    path = Path(path)
    try:
        record = json.loads(path.read_text())
        entries = record["parameters"]
        parameters = {name: Parameter(entry["value"], entry["unit"], entry["source"]) for name, entry in entries.items()}
        run = record["run"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ModelError(f"{path}: not a parameter file ({error})") from None
    check(parameters)
    return parameters, run
