import numpy as np
import pytest

from ppgchannel.benchdeck import BenchDeckError
from ppgchannel.ngspice import SimulationError
from ppgchannel.trimbench import FIRST, FRAME, STOP_AT, Channel, mismatch_sample


@pytest.mark.parametrize("seed, expected", [("", False), ("1", True), ("12", True)])
def test_corner_run_and_mismatch_sample_are_told_apart(seed, expected):
    assert mismatch_sample({"SIGNOFF_SEED": seed}) is expected


@pytest.mark.parametrize("environ", [{}, {"SIGNOFF_SEED": "seven"}, {"SIGNOFF_SEED": "-1"}])
def test_missing_or_garbled_seed_fails(environ):
    with pytest.raises(BenchDeckError):
        mismatch_sample(environ)


class FakeSession:
    """Records commands; the held offset is 5 mV and the integrator output 10 mV in every frame."""

    def __init__(self):
        self.commands = []

    def command(self, text):
        self.commands.append(text)

    def vector(self, name):
        time = np.arange(0, 20 * FRAME, 1e-9)
        levels = {"time": time, "v(hold_p)": 0.8025, "v(hold_n)": 0.7975, "v(xdut.out_p)": 0.805, "v(xdut.out_n)": 0.795}
        return np.broadcast_to(levels[name], time.shape)


def _stop_times(commands):
    return [float(line.split("=")[1]) for line in commands if line.startswith("stop when time")]


def test_one_warmup_frame_means_the_first_frame_measured_is_frame_one():
    session = FakeSession()
    channel = Channel(session, 1.8, warmup=1)
    assert session.commands == [f"stop when time = {FIRST + STOP_AT:.12g}", "run"]
    assert channel.measure(0) == pytest.approx(5e-3)
    assert _stop_times(session.commands)[-1] == pytest.approx(FIRST + FRAME + STOP_AT)
    assert session.commands[-1] == "resume"
    assert channel.frame + 1 == 2


def test_pins_are_set_before_the_frame_that_they_act_in():
    session = FakeSession()
    channel = Channel(session, 1.8, warmup=2)
    channel.measure(-5)
    alters = [line for line in session.commands if line.startswith("alter")]
    assert alters[0] == "alter vtrim5 dc = 1.8" and alters[-1] == "alter vtrim0 dc = 1.8"
    assert session.commands.index(alters[-1]) < session.commands.index("resume")
    assert _stop_times(session.commands) == pytest.approx([FIRST + FRAME + STOP_AT, FIRST + 2 * FRAME + STOP_AT])


def test_no_warmup_frame_fails():
    with pytest.raises(SimulationError):
        Channel(FakeSession(), 1.8, warmup=0)
