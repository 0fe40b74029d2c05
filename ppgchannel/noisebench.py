import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import noise
from .benchdeck import BenchDeckError, compose, environment

ELEMENTARY_CHARGE = 1.602176634e-19
TICK = 40e-9
DAC_GATE = 25 * TICK  # led high, ticks 7 to 32
DARK_WINDOW = 31 * TICK  # reset release to the sampling instant
ADC_LOAD = 2e-12
FULL_SCALE_CHARGE = 1e-12
DARK_CURRENT = 20e-9
CM_LIMIT_MV = 5.0
CHARGE_GAIN_TOLERANCE = 0.10  # of the AC value
STATES = ("integrate", "reset", "hold")
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"
FAILURE_PATTERNS = (r"^\s*error", r"simulation\(s\) aborted", r"no such vector", r"timestep too small",
                    r"too many iterations", r"transient op")

FIGURES = {
    "reset": ("cm_err_mv",),
    "integrate": ("cm_err_mv", "charge_gain", "charge_gain_a"),
    "hold": ("cm_err_mv", "held_gain", "load_gain"),
}
STEP_FIGURES = tuple(f"{run}_{name}_mv" for run in ("step", "base") for name in ("x", "y", "end"))
SPECTRA = {
    "reset": ("reset_noise.txt", "reset_out_noise.txt", "reset_drop_noise.txt"),
    "integrate": ("integrate_noise.txt", "integrate_dac_noise.txt"),
    "hold": ("hold_noise.txt",),
}


class NoiseBenchError(RuntimeError):
    """A run failed, or its output could not be read."""


# READING NGSPICE OUTPUT

def read_spectrum(path):
    """Frequency (Hz) and density (V^2/Hz) from a wrdata table of onoise_spectrum (V/sqrt(Hz))."""
    path = Path(path)
    if not path.is_file():
        raise NoiseBenchError(f"{path}: spectrum file is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if number == 1 and fields == ["frequency", "onoise_spectrum"]:
            continue
        if len(fields) != 2:
            raise NoiseBenchError(f"{path}:{number}: expected frequency and density, found {len(fields)} fields")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise NoiseBenchError(f"{path}:{number}: not a number: {line.strip()}") from None
    if len(rows) < 2:
        raise NoiseBenchError(f"{path}: fewer than two points in the spectrum")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise NoiseBenchError(f"{path}: the spectrum holds a value that is not finite")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise NoiseBenchError(f"{path}: frequencies do not rise")
    if np.any(table[:, 1] < 0):
        raise NoiseBenchError(f"{path}: a noise density is negative")
    return table[:, 0], table[:, 1] ** 2


def read_figures(text, names, source="ngspice log"):
    """The last value printed as 'name = value' for each name."""
    found = {}
    for match in re.finditer(r"(?m)^\s*(\w+)\s*=\s*(\S+)\s*$", text):
        found[match[1].lower()] = match[2]
    figures = {}
    for name in names:
        if name not in found:
            raise NoiseBenchError(f"{source}: {name} was not printed")
        try:
            value = float(found[name])
        except ValueError:
            raise NoiseBenchError(f"{source}: {name} is not a number: {found[name]}") from None
        if not math.isfinite(value):
            raise NoiseBenchError(f"{source}: {name} is not finite")
        figures[name] = value
    return figures


def worst_cm_error(errors):
    """Largest common-mode error (mV) over the states and the state it came from; fails beyond the limit."""
    if not errors:
        raise NoiseBenchError("no operating point was checked")
    state = max(errors, key=lambda name: errors[name])
    if errors[state] > CM_LIMIT_MV:
        raise NoiseBenchError(f"{state}: the output common mode is {errors[state]:.2f} mV from vcm, "
                              f"beyond {CM_LIMIT_MV:g} mV, so the operating point is not the circuit's")
    return state, errors[state]


# RUNNING THE DECKS

def simulate(deck, folder):
    """Run one deck in batch mode and return its log; any error or a fallback operating point fails."""
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment, capture_output=True, text=True)
    except FileNotFoundError:
        raise NoiseBenchError("ngspice is not on the path") from None
    log = result.stdout + result.stderr
    (Path(folder) / f"{deck.stem}.log").write_text(log)
    failures = [line.strip() for line in log.splitlines()
                if any(re.search(pattern, line, re.IGNORECASE) for pattern in FAILURE_PATTERNS)]
    if result.returncode != 0 or failures:
        raise NoiseBenchError(f"{deck.name}: " + ("; ".join(failures[:3]) or f"ngspice exited with {result.returncode}"))
    return log


# CHARGE GAIN ON TRANSISTORS
# The step deck holds the summing nodes a known step away in reset, releases the reset and then
# takes the step off. Each island keeps C_sum v(pd) + Cf (v(pd) - v(out)), so with Cf crossed the
# output's final value moves by (1 + a) dx + dy, with dx and dy the summing nodes' and outputs'
# differential change at the release against the reference run. In reset dy is near -dx, so the
# output first moves against the step and ends up with it.

def step_charge_gain(figures):
    """a = C_sum/Cf from the step deck's printed levels (mV), with the signs that the crossed Cf gives."""
    missing = [name for name in STEP_FIGURES if name not in figures]
    if missing:
        raise NoiseBenchError(f"step deck: {', '.join(missing)} missing")
    step_x = figures["step_x_mv"] - figures["base_x_mv"]
    step_y = figures["step_y_mv"] - figures["base_y_mv"]
    moved = figures["step_end_mv"] - figures["base_end_mv"]
    if not abs(step_x) > 1e-3:
        raise NoiseBenchError(f"step deck: the summing nodes moved by {step_x:.3g} mV, so there is no step to carry")
    if step_y / step_x >= 0:
        raise NoiseBenchError("step deck: in reset the outputs moved with the summing nodes, not against them "
                              "as the crossed Cf holds them")
    if moved / step_x <= 0:
        raise NoiseBenchError("step deck: after the release the output moved against the step, not with it "
                              "as the crossed Cf carries it")
    charge_gain_a = (moved - step_y) / step_x - 1
    if not charge_gain_a > 0:
        raise NoiseBenchError(f"step deck: the charge gain a is {charge_gain_a:.4g}, not positive")
    return charge_gain_a, step_x


def check_charge_gains(ac, step, tolerance=CHARGE_GAIN_TOLERANCE):
    """Fails unless the step deck's a is within tolerance of the AC value, as a share of the AC value."""
    for name, value in (("charge_gain_a", ac), ("charge_gain_a_step", step)):
        if value is None or not (math.isfinite(value) and value > 0):
            raise NoiseBenchError(f"{name} must be a positive number, not {value}")
    if abs(step - ac) > tolerance * ac:
        raise NoiseBenchError(f"charge_gain_a_step = {step:.4f} differs from charge_gain_a = {ac:.4f} "
                              f"by more than {100 * tolerance:g} % of it")
    return step - ac


# ESTIMATE
# This is an estimate, not a noise simulation of the clocked channel. ngspice has no periodic noise
# analysis, so each phase is solved as a linear circuit at its own operating point, and the noise
# that the phase's closing switch freezes is carried to the held output by charge sharing.
#
# The reset release freezes charge on the summing nodes, which lands on Cf once the loop pulls them
# back, so the reset state's noise reaches the output through the charge gain a = C_sum/Cf. The OTA's
# own noise is in both the frozen charge and the sample, with opposite signs, so the reset and
# integrate spectra are combined as one source seen twice, 31 ticks apart: its slow part, 1/f above
# all, cancels. The two spectra are taken as coherent and in phase at every frequency, which holds
# where the OTA's input noise dominates both (below the loops' bandwidths); above 1/T the cross term
# averages out. Left out are the switch drivers and their boosted gates (held by ideal sources
# here), charge injection, the kT/C of the CMFB's own capacitors, the noise of the vcm and iref
# sources beyond the bench's 100 Ohm, the ADC itself, and the photodiode's shot noise, which is
# printed apart.

def dac_spectrum(frequency, with_dac, without_dac):
    """The trim DAC's share of the integrate spectrum, from runs with its gate on and off."""
    if len(frequency) != len(with_dac) or len(with_dac) != len(without_dac):
        raise NoiseBenchError("the two integrate spectra have different frequency points")
    return np.clip(np.asarray(with_dac) - np.asarray(without_dac), 0.0, None)


def same_grid(spectra, names):
    frequency = spectra[names[0]][0]
    for name in names[1:]:
        if not np.array_equal(frequency, spectra[name][0]):
            raise NoiseBenchError(f"the {names[0]} and {name} spectra have different frequency points")
    return frequency


def estimate(spectra, held_gain, load_gain, charge_gain, charge_gain_a, temperature_c):
    """Variances (V^2) at the held output: the estimate's terms, their parts, and the photodiode apart.

    spectra maps reset, reset_out, reset_drop, integrate, integrate_dac and hold to (frequency, psd).
    held_gain is Cs/(Cs + CL + Cp), load_gain CL/(Cs + CL + Cp), charge_gain the differential volts
    across Cs per coulomb of photocharge and charge_gain_a the summing nodes' capacitance over Cf.
    """
    for name, value in (("held gain", held_gain), ("load gain", load_gain), ("charge gain", charge_gain),
                        ("charge gain a", charge_gain_a)):
        if not (math.isfinite(value) and value > 0):
            raise NoiseBenchError(f"the {name} must be positive, not {value}")
    frequency = same_grid(spectra, ("integrate", "integrate_dac", "reset", "reset_out", "reset_drop"))
    ota, with_dac = spectra["integrate"][1], spectra["integrate_dac"][1]
    try:
        frozen = noise.frozen_spectrum(charge_gain_a, frequency, spectra["reset"][1], spectra["reset_out"][1],
                                       spectra["reset_drop"][1])
        sampled = held_gain ** 2 * noise.sampled_variance(frequency, ota, frozen, DARK_WINDOW)
    except ValueError as error:
        raise NoiseBenchError(str(error)) from None

    # The DAC's current reaches Cf only while its gate is on, so its share is weighted as the
    # difference of two samples one gate width apart, which is that window on the current.
    variances = {
        "reset": noise.Term("reset", frequency, frozen, gain=held_gain).variance(),
        "ota": noise.Term("integrate", frequency, ota, gain=held_gain).variance(),
        "dac": noise.Term("dac", frequency, dac_spectrum(frequency, with_dac, ota), gain=held_gain,
                          delay=DAC_GATE).variance(),
        "hold": noise.Term("hold", *spectra["hold"]).variance(),
        "adc_reset": 2 * noise.ktc(ADC_LOAD, temperature_c) * load_gain ** 2,
    }
    variances["sampled"] = sampled
    variances["correlation"] = sampled - variances["reset"] - variances["ota"]
    variances["integrate"] = variances["ota"] + variances["dac"]
    collected = FULL_SCALE_CHARGE + DARK_CURRENT * DARK_WINDOW
    variances["pd_shot"] = ELEMENTARY_CHARGE * collected * (charge_gain * held_gain) ** 2
    return variances


def report(variances, figures):
    """The bench's printed lines. The total takes the reset and OTA terms together, as sampled."""
    total, each = noise.combine({name: variances[name] for name in ("sampled", "dac", "hold", "adc_reset")})
    lines = [f"noise_{name}_uvrms = {1e6 * math.sqrt(variances[name]):.3f}"
             for name in ("reset", "integrate", "hold", "adc_reset")]
    lines += [f"noise_sampled_uvrms = {1e6 * each['sampled']:.3f}",
              f"noise_correlation_uv2 = {1e12 * variances['correlation']:.1f}",
              f"held_est_uvrms = {1e6 * total:.3f}",
              f"pd_shot_uvrms = {1e6 * math.sqrt(variances['pd_shot']):.3f}",
              f"noise_ota_uvrms = {1e6 * math.sqrt(variances['ota']):.3f}",
              f"noise_dac_uvrms = {1e6 * math.sqrt(variances['dac']):.3f}",
              f"held_gain = {figures['held_gain']:.5f}",
              f"load_gain = {figures['load_gain']:.5f}",
              f"charge_gain_mv_per_pc = {1e-9 * figures['charge_gain']:.3f}",
              f"charge_gain_a = {figures['charge_gain_a']:.4f}",
              f"charge_gain_a_step = {figures['charge_gain_a_step']:.4f}",
              f"step_mv = {figures['step_mv']:.4f}",
              f"cm_err_mv = {figures['cm_err_mv']:.3f}"]
    return lines


def run_phases(root, header, netlist, folder, bodies):
    """Run the reset, integrate and hold decks in folder: their printed figures, with the worst
    common-mode error, and their spectra by name."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    figures, spectra, cm_errors = {}, {}, {}
    for state in STATES:
        deck = compose(root, header, netlist, Path(root) / bodies / f"{state}.cir", folder)
        for name in SPECTRA[state]:
            (folder / name).unlink(missing_ok=True)
        log = simulate(deck, folder)
        printed = read_figures(log, FIGURES[state], source=f"{deck.stem}.log")
        cm_errors[state] = printed.pop("cm_err_mv")
        figures.update(printed)
        for name in SPECTRA[state]:
            spectra[name.removesuffix("_noise.txt")] = read_spectrum(folder / name)
    _, figures["cm_err_mv"] = worst_cm_error(cm_errors)
    return figures, spectra


def run_step(root, header, netlist, folder, bodies):
    """Run the step deck in folder: a on transistors and the summing nodes' step (mV)."""
    deck = compose(root, header, netlist, Path(root) / bodies / "step.cir", folder)
    log = simulate(deck, folder)
    return step_charge_gain(read_figures(log, STEP_FIGURES, source=f"{deck.stem}.log"))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Held-output noise estimate from .noise runs of each phase")
    parser.add_argument("--bodies", default="benches/noise")
    args = parser.parse_args(argv)
    try:
        folder, header, netlist, temperature = environment("TEMP")
    except BenchDeckError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 2

    try:
        figures, spectra = run_phases(Path.cwd(), header, netlist, folder, args.bodies)
        figures["charge_gain_a_step"], figures["step_mv"] = run_step(Path.cwd(), header, netlist, folder, args.bodies)
        check_charge_gains(figures["charge_gain_a"], figures["charge_gain_a_step"])
        variances = estimate(spectra, figures["held_gain"], figures["load_gain"], figures["charge_gain"],
                             figures["charge_gain_a"], temperature)
        lines = report(variances, figures)
    except (NoiseBenchError, BenchDeckError, ValueError, OSError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
