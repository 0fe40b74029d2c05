import numpy as np
import pytest

from ppgchannel.benchdeck import BenchDeckError
from ppgchannel.ngspice import SimulationError
from ppgchannel.trim import TrimError
from ppgchannel.trimbench import FIRST, FRAME, STOP_AT, Channel, hold_code, mismatch_sample, print_held, read_search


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


def _search_folder(tmp_path, output="trim_code = -4\noffset_after_mv = 0.2200\n", temperature="27"):
    folder = tmp_path / "trim" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(output)
    (folder / "header.spice").write_text(f"* tt\n.option seed=1\n.temp {temperature}\n.param vdd=1.8\n")
    return folder


def test_held_code_comes_from_the_search_at_27_c(tmp_path):
    assert read_search(_search_folder(tmp_path)) == -4


@pytest.mark.parametrize("temperature", ["-20", "85", "27.5", "warm"])
def test_search_at_another_temperature_fails(tmp_path, temperature):
    with pytest.raises(BenchDeckError):
        read_search(_search_folder(tmp_path, temperature=temperature))


def test_missing_search_fails(tmp_path):
    with pytest.raises(BenchDeckError, match="command.log"):
        read_search(tmp_path / "absent")


@pytest.mark.parametrize("output", ["", "trim: the transient stopped\n", "trim_code = x\n"])
def test_failed_or_garbled_search_output_fails(tmp_path, output):
    with pytest.raises(TrimError):
        read_search(_search_folder(tmp_path, output=output))


class StepChannel:
    """Offset of 7 mV less 1.9 mV a code, with the codes asked for recorded."""

    def __init__(self):
        self.codes = []

    def measure(self, code):
        self.codes.append(code)
        return 7e-3 - 1.9e-3 * code


def test_held_code_follows_one_frame_at_code_zero():
    channel = StepChannel()
    untrimmed, held = hold_code(channel, 4, 2)
    assert channel.codes == [0, 4, 4]
    assert untrimmed == pytest.approx(7e-3)
    assert held == pytest.approx([-0.6e-3, -0.6e-3])


def test_held_code_needs_a_frame():
    with pytest.raises(SimulationError):
        hold_code(StepChannel(), 4, 0)


def test_held_figures_give_the_worst_frame_with_its_sign(capsys):
    print_held(-3, 7.69e-3, [0.4e-3, -1.25e-3])
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert lines["trim_code"] == "-3" and lines["trim_pins"] == "35"
    assert lines["held0_offset_mv"] == "0.4000" and lines["held1_offset_mv"] == "-1.2500"
    assert lines["offset_before_mv"] == "7.6900"
    assert lines["offset_kept_signed_mv"] == "-1.2500" and lines["offset_kept_mv"] == "1.2500"
