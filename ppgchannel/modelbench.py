"""Model bench: the model's parameters from block simulations at the corner, and the model against the transistors.

The whole-channel transfer costs about 100 s of CPU a frame at tt, so it runs only at the corners
of --transfer-corners (default tt, the one corner where model_agree is judged); elsewhere the bench
measures the parameters and runs the model alone.
"""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from . import model, noise, noisebench, ramp
from .benchdeck import BenchDeckError, compose, environment
from .noisebench import NoiseBenchError, read_figures, simulate
from .waveform import WaveformError, read_table

SWING_POINTS = {"m2": -0.56, "m1": -0.28, "z0": 0.0, "p1": 0.28, "p2": 0.56}
SAMPLER_INPUTS = (0.0, -0.125, -0.25, -0.375, -0.5)  # differential, V, as in benches/model/sampler.cir
TRANSFER_CHARGES = (0.0, 0.25e-12, 0.5e-12, 0.75e-12, 1e-12)  # as in benches/model/channel.cir
ADC_LOAD = 2e-12
DARK_CURRENT = 20e-9
DARK_WINDOW = model.DARK_TICKS * 40e-9  # release to S2S in benches/model/dark.cir
DARK_FIGURES = ("dark_cs_mv", "dark_reset_uv")
SEED = 20261
PARAMETER_FILE = "model_params.json"


class ModelBenchError(RuntimeError):
    """A simulation failed, or a figure that the model needs is missing."""


# BLOCK SIMULATIONS

def integrator_parameters(log):
    """Gain table, Cf, offset and DAC unit from the gain deck's log. Its own feedback factor, read with
    the loop closed, serves only its Cf and stays among the figures."""
    names = ["cm_err_mv", "dac_unit_na"]
    for point in SWING_POINTS:
        names += [f"ota_gain_db_{point}", f"beta_{point}", f"cf_pf_{point}", f"swing_{point}"]
    figures = read_figures(log, names, source="gain.log")
    swing = np.array([figures[f"swing_{point}"] for point in SWING_POINTS])
    if np.max(np.abs(swing - np.array(list(SWING_POINTS.values())))) > 0.01:
        raise ModelBenchError(f"the gain deck's outputs sit at {np.round(swing, 3)} V, not at the swing points")
    gains = np.array([10 ** (figures[f"ota_gain_db_{point}"] / 20) for point in SWING_POINTS])
    return {
        "gain_swing": swing,
        "gain_points": gains,
        "cf": 1e-12 * figures["cf_pf_z0"],
        "out_reset": figures["swing_z0"],
        "dac_unit": 1e-9 * figures["dac_unit_na"],
    }, figures


def dark_parameters(log, cf):
    """The dark lag from the dark deck's step across Cs, and the deck's figures."""
    figures = read_figures(log, DARK_FIGURES, source="dark.log")
    return model.dark_lag(1e-3 * figures["dark_cs_mv"], DARK_CURRENT, cf, DARK_WINDOW), figures


def injection_parameters(table, vdd, share):
    """Held values of the sampler deck's levels and the injection polynomial against share."""
    _, held, _ = ramp.analyse(table, 0, len(SAMPLER_INPUTS), vdd)
    return held, model.fit_injection(SAMPLER_INPUTS, held, share)


def noise_parameters(variances, spectra, held_gain, cs, temperature):
    """The measured noise terms (V^2 at the held output) and the spectra that the model weights itself."""
    sampling = model.sampling_noise(cs, held_gain, temperature)
    if variances["ota"] <= sampling:
        raise model.ModelError(f"the integrate term ({variances['ota']:.3g} V^2) is below the Cs sampling noise alone")
    frequency = noisebench.same_grid(spectra, ("integrate", "reset", "reset_out", "reset_drop"))
    measured = {name: variances[name] for name in model.MEASURED_NOISE}
    return measured, {"frequency": frequency, "summing": spectra["reset"][1], "output": spectra["reset_out"][1],
                      "drop": spectra["reset_drop"][1], "integrate": spectra["integrate"][1]}


def agreement(model_held, transistor_held):
    """Largest |model - transistors| over the levels, in % of the held full scale, and its level."""
    model_held, transistor_held = np.asarray(model_held, dtype=float), np.asarray(transistor_held, dtype=float)
    if model_held.size == 0 or model_held.shape != transistor_held.shape:
        raise ModelBenchError("the model and the transistors give different numbers of levels")
    difference = np.abs(model_held - transistor_held)
    if not np.all(np.isfinite(difference)):
        raise ModelBenchError("a held value is not finite")
    level = int(np.argmax(difference))
    return 100 * float(difference[level]) / model.HELD_FULL_SCALE, level


def smallest_gain_db(gains):
    """The OTA's smallest DC gain over the swing points, in dB."""
    gains = np.asarray(gains, dtype=float)
    if gains.size == 0 or not np.all(np.isfinite(gains)) or np.any(gains <= 0):
        raise ModelBenchError("the gain table is empty or holds a gain that is not a positive number")
    return 20 * math.log10(float(np.min(gains)))


def transfer_corners(text):
    corners = [name.strip() for name in text.split(",") if name.strip()]
    if not corners:
        raise ModelBenchError("no corner is named for the whole-channel transfer")
    return corners


# REPORT

def gain_lines(parameters, figures):
    lines = [f"cf_pf = {1e12 * parameters['cf']:.6f}",
             f"loop_beta = {figures['beta_z0']:.5f}"]
    names = {"m2": "n560", "m1": "n280", "z0": "0", "p1": "p280", "p2": "p560"}
    for point, gain in zip(SWING_POINTS, parameters["gain_points"]):
        lines.append(f"ota_gain_db_{names[point]} = {20 * math.log10(gain):.3f}")
    lines += [f"ota_gain_min_db = {smallest_gain_db(parameters['gain_points']):.3f}",
              f"gain_cm_err_mv = {figures['cm_err_mv']:.3f}"]
    return lines


def parameter_lines(parameters, figures):
    lines = gain_lines(parameters, figures)
    lines += [f"out_reset_uv = {1e6 * parameters['out_reset'] + 0.0:.3f}",
              f"idark_na = {1e9 * parameters['idark']:.3f}",
              f"dark_lag_ns = {1e9 * parameters['dark_lag']:.3f}",
              f"dac_unit_na = {1e9 * parameters['dac_unit']:.4f}",
              f"cs_pf = {1e12 * parameters['cs']:.5f}",
              f"cl_pf = {1e12 * parameters['cl']:.5f}",
              f"cp_pf = {1e12 * parameters['cp']:.5f}"]
    for index, coefficient in enumerate(parameters["injection"]):
        lines.append(f"injection_c{index} = {coefficient:.6g}")
    return lines


def noise_lines(channel):
    variances = channel.noise_variances()
    lines = [f"charge_gain_a = {channel.charge_gain_a:.4f}",
             f"beta = {channel.beta:.5f}"]
    lines += [f"noise_{name}_uvrms = {1e6 * math.sqrt(variances[name]):.3f}" for name in model.NOISE_TERMS + model.NOISE_PARTS]
    lines.append(f"noise_correlation_uv2 = {1e12 * variances['correlation']:.1f}")
    return lines


def record_lines(channel, seed):
    lines = [f"inverse_gain_e{2 * index} = {value:.6g}" for index, value in enumerate(channel.inverse_gain_coefficients)]
    lines += [f"held_share = {channel.held_share():.6f}",
              f"model_noise_uvrms = {1e6 * channel.noise_total():.3f}",
              f"model_fs_mv = {1e3 * float(np.diff(channel.transfer([0.0, model.FULL_SCALE_CHARGE]))[0]):.4f}",
              f"model_zero_mv = {1e3 * float(channel.transfer([0.0])[0]):.4f}",
              f"model_inl_500k_pct = {np.max(np.abs(channel.inl(500e3))):.6f}",
              f"model_inl_1m_pct = {np.max(np.abs(channel.inl(1e6))):.6f}",
              f"dr_seed = {seed}",
              f"dr_db = {channel.dynamic_range(seed):.3f}"]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--bodies", default="benches/model")
    parser.add_argument("--noise-bodies", default="benches/noise")
    parser.add_argument("--transfer-corners", default="tt", help="comma-separated corners that run the whole-channel transfer")
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--gain-only", action="store_true", help="run the gain deck alone and print the OTA's gain over the swing")
    args = parser.parse_args(argv)
    try:
        folder, header, netlist, vdd, temperature = environment("VDD", "TEMP")
        corner = os.environ["SIGNOFF_CORNER"]
        with_transfer = corner in transfer_corners(args.transfer_corners)
    except (BenchDeckError, ModelBenchError, KeyError) as error:
        print(f"model: the signoff environment is incomplete ({error})", file=sys.stderr)
        return 2

    root = Path.cwd()
    bodies = root / args.bodies
    try:
        # Integrator
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(noisebench.SPICEINIT)
        log = simulate(compose(root, header, netlist, bodies / "gain.cir", folder), folder)
        parameters, gain_figures = integrator_parameters(log)
        if args.gain_only:
            print("\n".join(gain_lines(parameters, gain_figures)))
            return 0
        parameters["idark"] = DARK_CURRENT
        parameters["temperature"] = temperature

        # Dark current from the reset release to the sampling instant
        log = simulate(compose(root, header, netlist, bodies / "dark.cir", folder), folder)
        parameters["dark_lag"], dark_figures = dark_parameters(log, parameters["cf"])

        # Noise phases and the held node
        figures, spectra = noisebench.run_phases(root, header, netlist, folder, args.noise_bodies)
        parameters["cl"] = ADC_LOAD
        parameters["cs"], parameters["cp"] = model.capacitances(figures["held_gain"], figures["load_gain"], ADC_LOAD)
        variances = noisebench.estimate(spectra, figures["held_gain"], figures["load_gain"], figures["charge_gain"],
                                        figures["charge_gain_a"], temperature)
        parameters["charge_gain_a"] = figures["charge_gain_a"]
        parameters["noise"], parameters["noise_spectra"] = noise_parameters(variances, spectra, figures["held_gain"],
                                                                            parameters["cs"], temperature)

        # Sampler core
        (folder / "sampler.tsv").unlink(missing_ok=True)
        simulate(compose(root, header, netlist, bodies / "sampler.cir", folder), folder)
        share = -figures["held_gain"]
        sampler_held, parameters["injection"] = injection_parameters(read_table(folder / "sampler.tsv"), vdd, share)

        channel = model.Model(parameters)
        model.save(parameters, folder / PARAMETER_FILE, f"model bench at {corner} in {os.path.relpath(folder, root)}")
        lines = parameter_lines(parameters, gain_figures) + noise_lines(channel)
        estimate, _ = noise.combine({name: variances[name] for name in model.NOISE_TERMS})
        lines.append(f"held_est_uvrms = {1e6 * estimate:.3f}")
        lines += [f"dark_cs_mv = {dark_figures['dark_cs_mv']:.4f}", f"dark_reset_uv = {dark_figures['dark_reset_uv']:.3f}"]
        lines += [f"sampler_held{index}_mv = {1e3 * value:.4f}" for index, value in enumerate(sampler_held)]
        lines += record_lines(channel, args.seed)

        # Whole channel on transistors
        if with_transfer:
            (folder / "channel.tsv").unlink(missing_ok=True)
            simulate(compose(root, header, netlist, bodies / "channel.cir", folder), folder)
            transistor_figures, transistor_held, _ = ramp.analyse(read_table(folder / "channel.tsv"), 1, len(TRANSFER_CHARGES), vdd)
            model_held = channel.transfer(TRANSFER_CHARGES)
            agree, level = agreement(model_held, transistor_held)
            for index, (expected, found) in enumerate(zip(model_held, transistor_held)):
                lines.append(f"transfer{index}_model_mv = {1e3 * expected:.4f}")
                lines.append(f"transfer{index}_transistors_mv = {1e3 * found:.4f}")
            lines += [f"transistor_fs_mv = {transistor_figures['held_fs_mv']:.4f}",
                      f"agree_level = {level}",
                      f"agree_pct = {agree:.5f}"]
    except (NoiseBenchError, BenchDeckError, ModelBenchError, model.ModelError, WaveformError, ValueError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
