import sys
import tomllib

import numpy as np
import pytest

from conftest import CASES, ROOT
from ppgchannel import noisebench
from ppgchannel.noise import BOLTZMANN, Term
from ppgchannel.noisebench import (NoiseBenchError, check_charge_gains, estimate, read_figures, read_spectrum,
                                   step_charge_gain, worst_cm_error)


# SPECTRUM TABLES

def test_spectrum_table_gives_squared_density():
    frequency, psd = read_spectrum(CASES / "noise_spectrum.txt")
    assert frequency == pytest.approx([0.0, 1e3, 3e3])
    assert psd == pytest.approx([4e-16, 4e-16, 1e-16])
    assert Term("case", frequency, psd).variance() == pytest.approx(9e-13)


@pytest.mark.parametrize("name, message", [("noise_spectrum_garbled.txt", "not a number"),
                                           ("noise_spectrum_columns.txt", "3 fields"),
                                           ("no_such_spectrum.txt", "missing")])
def test_bad_spectrum_files_fail(name, message):
    with pytest.raises(NoiseBenchError, match=message):
        read_spectrum(CASES / name)


@pytest.mark.parametrize("rows, message", [("1 1e-8\n", "fewer than two"), ("", "fewer than two"),
                                           ("2 1e-8\n1 1e-8\n", "do not rise"), ("1 1e-8\n2 -1e-8\n", "negative"),
                                           ("1 1e-8\n2 inf\n", "not finite")])
def test_spectra_that_cannot_be_integrated_fail(tmp_path, rows, message):
    path = tmp_path / "spectrum.txt"
    path.write_text(" frequency       onoise_spectrum\n" + rows)
    with pytest.raises(NoiseBenchError, match=message):
        read_spectrum(path)


# PRINTED FIGURES

LOG = """Circuit: ovalsense noise: hold state while the adc samples
cm_err_mv = 9.045055e-02
out_diff_mv = -3.58852e-02
 Reference value :  1.00000e+05
held_gain = 6.575400e-01
held_gain = 6.600000e-01
"""


def test_figures_are_read_from_the_log_and_the_last_print_wins():
    assert read_figures(LOG, ("cm_err_mv", "held_gain")) == pytest.approx({"cm_err_mv": 0.09045055, "held_gain": 0.66})


@pytest.mark.parametrize("text, message", [(LOG, "load_gain was not printed"), ("load_gain = 3.29O8e-01\n", "not a number"),
                                           ("load_gain = nan\n", "not finite"), ("", "not printed")])
def test_missing_or_garbled_figures_fail(text, message):
    with pytest.raises(NoiseBenchError, match=message):
        read_figures(text, ("load_gain",))


# OPERATING POINT

@pytest.mark.parametrize("errors", [{"reset": 0.4, "integrate": 1.2}, {"integrate": 1.2, "reset": 0.4}])
def test_worst_common_mode_error_in_either_order(errors):
    assert worst_cm_error(errors) == ("integrate", 1.2)


@pytest.mark.parametrize("errors", [{"reset": 5.6, "hold": 0.1}, {"hold": 0.1, "reset": 5.6}, {}])
def test_common_mode_beyond_the_limit_fails(errors):
    with pytest.raises(NoiseBenchError):
        worst_cm_error(errors)


# ESTIMATE

def _rc(resistance, capacitance, temperature_c, frequency):
    white = 4 * BOLTZMANN * (temperature_c + 273.15) * resistance
    return white / (1 + (2 * np.pi * frequency * resistance * capacitance) ** 2)


def _spectra(frequency, dac_extra=None):
    """Flat reset and integrate spectra, the reset state's output exactly minus its summing node."""
    flat = np.full_like(frequency, 1e-18)
    return {"reset": (frequency, flat), "reset_out": (frequency, flat), "reset_drop": (frequency, 0 * flat),
            "integrate": (frequency, flat),
            "integrate_dac": (frequency, flat + (0 if dac_extra is None else dac_extra)),
            "hold": (frequency, _rc(200, 1.33e-12, 27, frequency))}


FREQUENCY = np.linspace(0, 2e9, 400001)
GAINS = {"held_gain": 2 / 3, "load_gain": 1 / 3, "charge_gain": 5e11, "charge_gain_a": 2.5, "temperature_c": 27}


def test_terms_carry_their_gains_and_the_fixed_terms_have_known_values():
    variances = estimate(_spectra(FREQUENCY), **GAINS)
    band = 1e-18 * 2e9
    assert variances["reset"] == pytest.approx(band * 2.5 ** 2 * 4 / 9)
    assert variances["ota"] == pytest.approx(band * 4 / 9)
    assert variances["integrate"] == pytest.approx(band * 4 / 9)
    assert variances["dac"] == pytest.approx(0.0, abs=1e-30)
    # kT/1.33 pF, less the tail beyond 2 GHz
    kept = 2 / np.pi * np.arctan(2 * np.pi * 2e9 * 200 * 1.33e-12)
    assert np.sqrt(variances["hold"]) == pytest.approx(55.8e-6 * np.sqrt(kept), rel=1e-3)
    assert np.sqrt(variances["adc_reset"]) == pytest.approx(np.sqrt(2) * 45.5e-6 / 3, rel=1e-3)
    # 1 pC plus 20 nA over 1.24 us, 0.5 V/pC, 2/3 held
    assert np.sqrt(variances["pd_shot"]) == pytest.approx(135.07e-6, rel=1e-3)


def test_reset_and_integrate_combine_as_one_source_31_ticks_apart():
    # Flat spectra of 1 and a^2 units to 2 GHz: the cross term is 2a sin(2 pi F T)/(2 pi T) units.
    variances = estimate(_spectra(FREQUENCY), **GAINS)
    delay, top = 31 * 40e-9, 2e9
    cross = 2 * 2.5 * 1e-18 * np.sin(2 * np.pi * top * delay) / (2 * np.pi * delay) * 4 / 9
    assert variances["sampled"] == pytest.approx(variances["reset"] + variances["ota"] - cross, rel=1e-6)
    assert variances["correlation"] == pytest.approx(-cross, rel=1e-3)


def test_reset_term_grows_as_a_squared():
    small = estimate(_spectra(FREQUENCY), **dict(GAINS, charge_gain_a=1.0))["reset"]
    large = estimate(_spectra(FREQUENCY), **dict(GAINS, charge_gain_a=3.0))["reset"]
    assert large == pytest.approx(9 * small)


def test_dac_current_noise_is_integrated_over_its_gate_only():
    # White current into the integrator: charge variance S T / 2 over the 1.0 us gate.
    frequency = np.linspace(1.0, 1e9, 200001)
    shot, feedback = 2 * 1.602e-19 * 58e-9, 4e-12
    extra = shot / (2 * np.pi * frequency * feedback) ** 2
    variances = estimate(_spectra(frequency, extra), held_gain=1.0, load_gain=0.5, charge_gain=5e11,
                         charge_gain_a=2.5, temperature_c=27)
    assert variances["dac"] == pytest.approx(shot * 1e-6 / 2 / feedback ** 2, rel=1e-3)
    assert variances["integrate"] == pytest.approx(variances["ota"] + variances["dac"])


@pytest.mark.parametrize("name", ["integrate_dac", "reset", "reset_out", "reset_drop"])
def test_unequal_grids_fail(name):
    spectra = _spectra(FREQUENCY)
    spectra[name] = (FREQUENCY * 1.01, spectra[name][1])
    with pytest.raises(NoiseBenchError, match="frequency points"):
        estimate(spectra, **GAINS)


@pytest.mark.parametrize("name, value", [("held_gain", 0.0), ("load_gain", -0.3), ("charge_gain", float("nan")),
                                         ("charge_gain_a", 0.0), ("charge_gain_a", -2.5)])
def test_gains_that_are_not_positive_fail(name, value):
    with pytest.raises(NoiseBenchError, match=name.replace("_", " ")):
        estimate(_spectra(FREQUENCY), **dict(GAINS, **{name: value}))


def test_reset_spectra_that_cannot_be_two_signals_and_their_sum_fail():
    spectra = _spectra(FREQUENCY)
    spectra["reset_drop"] = (FREQUENCY, np.full_like(FREQUENCY, 5e-18))
    with pytest.raises(NoiseBenchError, match="two signals and their sum"):
        estimate(spectra, **GAINS)


# CHARGE GAIN FROM THE STEP DECK

STEP = {"step_x_mv": 2.4747, "step_y_mv": -2.4747, "step_end_mv": 7.1100,
        "base_x_mv": 0.0, "base_y_mv": 0.0, "base_end_mv": 0.0}


def test_step_deck_gives_a_from_the_output_over_the_step():
    charge_gain_a, step = step_charge_gain(STEP)
    assert step == pytest.approx(2.4747)
    assert charge_gain_a == pytest.approx(7.11 / 2.4747, rel=1e-9)


def test_step_deck_takes_the_reference_run_and_the_switch_drop_off():
    # Reference levels cancel; a drop of 0.2 mV across the switches in reset enters with gain one.
    figures = {"step_x_mv": 3.0, "step_y_mv": -2.8, "step_end_mv": 9.2 + 1.0,
               "base_x_mv": 1.0, "base_y_mv": -1.0, "base_end_mv": 1.0}
    charge_gain_a, step = step_charge_gain(figures)
    assert step == pytest.approx(2.0)
    assert charge_gain_a == pytest.approx((9.2 + 1.8) / 2.0 - 1)


def test_negative_step_gives_the_same_a():
    negative = {name: -value for name, value in STEP.items()}
    assert step_charge_gain(negative)[0] == pytest.approx(step_charge_gain(STEP)[0])


@pytest.mark.parametrize("changes, message", [
    ({"step_end_mv": -7.11}, "against the step"),
    ({"step_y_mv": 2.4747}, "with the summing nodes"),
    ({"step_x_mv": 0.0}, "no step"),
    ({"step_y_mv": -1.0, "step_end_mv": 1.0}, "not positive"),
])
def test_step_deck_with_a_wrong_sign_or_no_step_fails(changes, message):
    with pytest.raises(NoiseBenchError, match=message):
        step_charge_gain(dict(STEP, **changes))


def test_step_deck_with_a_missing_figure_fails():
    figures = dict(STEP)
    del figures["base_end_mv"]
    with pytest.raises(NoiseBenchError, match="base_end_mv missing"):
        step_charge_gain(figures)


@pytest.mark.parametrize("ac, step", [(2.874, 2.873), (2.874, 3.16), (2.874, 2.59), (3.16, 2.874)])
def test_charge_gains_within_ten_percent_of_the_ac_value_pass(ac, step):
    assert check_charge_gains(ac, step) == pytest.approx(step - ac)


@pytest.mark.parametrize("ac, step", [(2.874, 3.2), (3.2, 2.874), (2.874, 2.58), (2.58, 2.874)])
def test_charge_gains_apart_by_more_than_ten_percent_fail(ac, step):
    with pytest.raises(NoiseBenchError, match="more than 10 %"):
        check_charge_gains(ac, step)


@pytest.mark.parametrize("ac, step", [(None, 2.874), (2.874, None), (float("nan"), 2.874), (2.874, 0.0)])
def test_a_missing_charge_gain_fails(ac, step):
    with pytest.raises(NoiseBenchError, match="positive number"):
        check_charge_gains(ac, step)


# RUNS

def _fake_ngspice(folder, output, code):
    bin_folder = folder / "bin"
    bin_folder.mkdir()
    script = bin_folder / "ngspice"
    script.write_text(f"#!/bin/sh\necho '{output}'\nexit {code}\n")
    script.chmod(0o755)
    return bin_folder


@pytest.mark.parametrize("output, code", [("Error: no such vector onoise_spectrum", 0), ("cm_err_mv = 0.1", 1),
                                          ("Note: Transient op started", 0), ("noise simulation(s) aborted", 0)])
def test_a_failed_run_fails(tmp_path, monkeypatch, output, code):
    monkeypatch.setenv("PATH", str(_fake_ngspice(tmp_path, output, code)))
    deck = tmp_path / "reset.sp"
    deck.write_text("title\n.end\n")
    with pytest.raises(NoiseBenchError):
        noisebench.simulate(deck, tmp_path)


def test_incomplete_environment_or_missing_decks_fail(tmp_path, monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert noisebench.main([]) == 2
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert noisebench.main(["--bodies", str(tmp_path / "no_decks")]) == 1


# WHOLE BENCH WITH A STAND-IN SIMULATOR
# Each deck "runs" by printing its figures and copying a spectrum case to the files it writes.

PRINTED = {
    "integrate": {"cm_err_mv": 0.1, "charge_gain": 5e11, "charge_gain_a": 2.874},
    "reset": {"cm_err_mv": 0.2},
    "hold": {"cm_err_mv": 0.1, "held_gain": 0.652, "load_gain": 0.322},
    "step": {"step_x_mv": 2.4747, "step_y_mv": -2.4747, "step_end_mv": 7.11,
             "base_x_mv": 0.0, "base_y_mv": 0.0, "base_end_mv": 0.0},
}


def _stand_in(tmp_path, printed, spectra):
    """An ngspice stand-in on PATH; spectra maps each written file to its case file, or to None to leave it out."""
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text(f"""#!{sys.executable}
import shutil, sys
from pathlib import Path
printed, spectra = {printed!r}, {dict((name, str(path) if path else None) for name, path in spectra.items())!r}
state = Path(sys.argv[-1]).stem
for name, value in printed[state].items():
    print(f"{{name}} = {{value}}")
for name, case in spectra.items():
    if name.startswith(state) and case:
        shutil.copy(case, name)
""")
    script.chmod(0o755)
    return folder


def _good_spectra():
    names = ["integrate_noise.txt", "integrate_dac_noise.txt", "reset_noise.txt", "reset_out_noise.txt",
             "reset_drop_noise.txt", "hold_noise.txt"]
    return {name: CASES / "noise_spectrum.txt" for name in names}


def _bench(tmp_path, monkeypatch, printed=PRINTED, spectra=None):
    monkeypatch.setenv("PATH", str(_stand_in(tmp_path, printed, spectra or _good_spectra())))
    monkeypatch.chdir(ROOT)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    return noisebench.main([])


def test_the_bench_prints_both_charge_gains(tmp_path, monkeypatch, capsys):
    assert _bench(tmp_path, monkeypatch) == 0
    printed = read_figures(capsys.readouterr().out, ("charge_gain_a", "charge_gain_a_step", "step_mv", "held_est_uvrms"))
    assert printed["charge_gain_a"] == pytest.approx(2.874)
    assert printed["charge_gain_a_step"] == pytest.approx(2.873, abs=1e-3)
    assert printed["step_mv"] == pytest.approx(2.4747)


@pytest.mark.parametrize("end_mv", [8.5, 6.0])
def test_the_bench_fails_when_the_two_charge_gains_disagree(tmp_path, monkeypatch, capsys, end_mv):
    # a from the step is 3.43 or 2.42 against 2.874 from the AC probe.
    printed = dict(PRINTED, step=dict(PRINTED["step"], step_end_mv=end_mv))
    assert _bench(tmp_path, monkeypatch, printed) == 1
    assert "more than 10 %" in capsys.readouterr().err


def test_the_bench_fails_without_the_step_figures(tmp_path, monkeypatch, capsys):
    printed = dict(PRINTED, step={"step_x_mv": 2.4747})
    assert _bench(tmp_path, monkeypatch, printed) == 1
    assert "was not printed" in capsys.readouterr().err


@pytest.mark.parametrize("name", ["reset_noise.txt", "reset_out_noise.txt", "reset_drop_noise.txt"])
@pytest.mark.parametrize("case, message", [(None, "missing"), ("noise_spectrum_garbled.txt", "not a number")])
def test_a_missing_or_garbled_reset_spectrum_fails(tmp_path, monkeypatch, capsys, name, case, message):
    spectra = _good_spectra()
    spectra[name] = CASES / case if case else None
    assert _bench(tmp_path, monkeypatch, spectra=spectra) == 1
    error = capsys.readouterr().err
    assert name in error and message in error


def test_every_noise_figure_that_a_configuration_names_is_printed():

    variances = {name: 1e-9 for name in ("reset", "integrate", "sampled", "dac", "hold", "adc_reset", "pd_shot", "ota")}
    variances["correlation"] = -1e-10
    figures = {"held_gain": 0.65, "load_gain": 0.32, "charge_gain": 5e11, "charge_gain_a": 2.87,
               "charge_gain_a_step": 2.87, "step_mv": 2.47, "cm_err_mv": 0.1}
    printed = {line.split(" = ")[0] for line in noisebench.report(variances, figures)}
    named = set()
    for path in [*(ROOT / "signoff").glob("*.toml"), *(ROOT / "sweep").glob("*.toml")]:
        for spec in tomllib.loads(path.read_text()).get("spec", []):
            bench, _, figure = spec.get("figure", "").partition(".")
            if bench == "noise":
                named.add(figure)
    assert named and named <= printed
