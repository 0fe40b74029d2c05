import numpy as np
import pytest

from conftest import CASES
from ppgchannel import noisebench
from ppgchannel.noise import BOLTZMANN, Term
from ppgchannel.noisebench import NoiseBenchError, estimate, read_figures, read_spectrum, worst_cm_error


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
    flat = np.full_like(frequency, 1e-18)
    return {"reset": (frequency, flat), "integrate": (frequency, flat),
            "integrate_dac": (frequency, flat + (0 if dac_extra is None else dac_extra)),
            "hold": (frequency, _rc(200, 1.33e-12, 27, frequency))}


FREQUENCY = np.linspace(0, 2e9, 400001)


def test_terms_carry_their_gains_and_the_fixed_terms_have_known_values():
    variances = estimate(_spectra(FREQUENCY), held_gain=2 / 3, load_gain=1 / 3, charge_gain=5e11, temperature_c=27)
    band = 1e-18 * 2e9
    assert variances["reset"] == pytest.approx(band * 4 / 9)
    assert variances["integrate"] == pytest.approx(band * 4 / 9)
    assert variances["dac"] == pytest.approx(0.0, abs=1e-30)
    # kT/1.33 pF, less the tail beyond 2 GHz
    kept = 2 / np.pi * np.arctan(2 * np.pi * 2e9 * 200 * 1.33e-12)
    assert np.sqrt(variances["hold"]) == pytest.approx(55.8e-6 * np.sqrt(kept), rel=1e-3)
    assert np.sqrt(variances["adc_reset"]) == pytest.approx(np.sqrt(2) * 45.5e-6 / 3, rel=1e-3)
    # 1 pC plus 20 nA over 1.24 us, 0.5 V/pC, 2/3 held
    assert np.sqrt(variances["pd_shot"]) == pytest.approx(135.07e-6, rel=1e-3)


def test_dac_current_noise_is_integrated_over_its_gate_only():
    # White current into the integrator: charge variance S T / 2 over the 1.0 us gate.
    frequency = np.linspace(1.0, 1e9, 200001)
    shot, feedback = 2 * 1.602e-19 * 58e-9, 4e-12
    extra = shot / (2 * np.pi * frequency * feedback) ** 2
    variances = estimate(_spectra(frequency, extra), held_gain=1.0, load_gain=0.5, charge_gain=5e11, temperature_c=27)
    assert variances["dac"] == pytest.approx(shot * 1e-6 / 2 / feedback ** 2, rel=1e-3)
    assert variances["integrate"] == pytest.approx(variances["ota"] + variances["dac"])


def test_unequal_integrate_grids_and_bad_gains_fail():
    spectra = _spectra(FREQUENCY)
    spectra["integrate_dac"] = (FREQUENCY * 1.01, spectra["integrate_dac"][1])
    with pytest.raises(NoiseBenchError, match="frequency points"):
        estimate(spectra, held_gain=2 / 3, load_gain=1 / 3, charge_gain=5e11, temperature_c=27)
    with pytest.raises(NoiseBenchError, match="held gain"):
        estimate(_spectra(FREQUENCY), held_gain=0.0, load_gain=1 / 3, charge_gain=5e11, temperature_c=27)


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
