import numpy as np
import pytest

from ppgchannel import ramp
from ppgchannel.waveform import WaveformError

FRAME, TICK = 2e-6, 40e-9


def _record(steps=17, warmup=2, full_scale=0.3333, bow=0.0, vdd=1.8, tau=10e-9):
    """A channel record: each frame's held value appears at tick 39 with a time constant tau."""
    time = np.arange(0, (warmup + steps) * FRAME + 0.2e-6, 0.5e-9)
    hold = np.zeros_like(time)
    held = np.zeros_like(time)
    for frame in range(warmup + steps):
        step = max(frame - warmup, 0)
        value = 0.005 + full_scale * step / (steps - 1) + bow * step * (steps - 1 - step)
        start, end = frame * FRAME + 39 * TICK, frame * FRAME + 49 * TICK
        inside = (time >= start) & (time < end)
        hold[inside] = vdd
        held[inside] = value * (1 - np.exp(-(time[inside] - start) / tau))
    return {"time": time, "hold": hold, "hold_p": 0.8 + held / 2, "hold_n": 0.8 - held / 2,
            "out_p": np.full_like(time, 0.81), "out_n": np.full_like(time, 0.79)}


def test_full_scale_and_straight_ramp():
    figures, final, inl = ramp.analyse(_record(), 2, 17, 1.8)
    assert figures["held_fs_mv"] == pytest.approx(333.3, abs=0.01)
    assert figures["inl_pct"] < 1e-6
    assert figures["frames"] == 19
    assert figures["first_frame_out_cm_mv"] == pytest.approx(800.0)


def test_bow_is_reported_in_percent_of_full_scale():
    figures, _, _ = ramp.analyse(_record(bow=5e-6), 2, 17, 1.8)
    # Peak at step 8: 5e-6 * 64 = 320 uV of a 333.3 mV span plus the bow's own zero end points.
    assert figures["inl_pct"] == pytest.approx(100 * 320e-6 / 0.3333, rel=1e-3)
    assert figures["inl_signed_pct"] > 0


def test_slow_settling_is_caught():
    # 40 ns leaves exp(-5) of each step 200 ns after the edge; the largest step is full scale plus 5 mV.
    figures, _, _ = ramp.analyse(_record(tau=40e-9), 2, 17, 1.8)
    assert figures["settle_mv"] == pytest.approx(1e3 * 0.3383 * np.exp(-5), rel=2e-3)
    assert ramp.analyse(_record(tau=10e-9), 2, 17, 1.8)[0]["settle_mv"] < 0.01


def test_missing_frames_fail():
    with pytest.raises(WaveformError):
        ramp.analyse(_record(steps=10), 2, 17, 1.8)


def test_more_frames_than_the_levels_given_fail():
    # A 17-level record read as 9 levels would judge half a ramp.
    with pytest.raises(WaveformError, match="19 complete hold windows"):
        ramp.analyse(_record(steps=17, warmup=2), 1, 9, 1.8)


def test_nine_levels_with_one_warmup_frame():
    figures, final, inl = ramp.analyse(_record(steps=9, warmup=1, bow=5e-6), 1, 9, 1.8)
    # Peak at level 4: 5e-6 * 16 = 80 uV of the span.
    assert figures["frames"] == 10
    assert figures["held_fs_mv"] == pytest.approx(333.3, abs=0.01)
    assert figures["inl_pct"] == pytest.approx(100 * 80e-6 / 0.3333, rel=1e-3)
    assert len(final) == len(inl) == 9


def test_missing_column_fails():
    record = _record()
    del record["hold_n"]
    with pytest.raises(WaveformError):
        ramp.analyse(record, 2, 17, 1.8)


def test_command_line_fails_on_a_missing_table(tmp_path, capsys):
    assert ramp.main(["--table", str(tmp_path / "none.tsv"), "--vdd", "1.8", "--warmup", "1", "--steps", "9"]) == 1
    assert "no such waveform table" in capsys.readouterr().err


def test_gate_stress_takes_the_largest_of_either_kind():
    log = ("stress_vgs_xdut_xsmp_xms3_p =  1.712e+00 at=  3.1e-06\n"
           "stress_vgd_xdut_xint_xm14 =  1.905e+00 at=  4.0e-06\n"
           "stress_vgs_xdut_xint_xm14 =  1.804e+00 at=  4.0e-06\n")
    assert ramp.gate_stress(log) == (pytest.approx(1.905), "vgd of xdut_xint_xm14")
    reordered = "\n".join(reversed(log.splitlines()))
    assert ramp.gate_stress(reordered)[0] == pytest.approx(1.905)


def test_gate_stress_missing_fails():
    with pytest.raises(WaveformError):
        ramp.gate_stress("held_fs_mv = 333\n")
