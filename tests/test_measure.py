import numpy as np
import pytest

from conftest import CASES
from ppgchannel.measure import edges, endpoint_inl, held_samples, hold_windows, worst
from ppgchannel.waveform import WaveformError, read_table

# ENDPOINT INL


def test_straight_line_has_no_inl():
    codes = np.arange(17)
    assert np.allclose(endpoint_inl(codes, 0.02 + 0.0208 * codes), 0.0, atol=1e-12)


def test_bow_gives_its_known_peak():
    # A parabola through both end points peaks mid-scale at a * 8 * 8 above the line.
    codes = np.arange(17)
    a = 1e-5
    values = 0.333 * codes / 16 + a * codes * (16 - codes)
    inl = endpoint_inl(codes, values)
    assert inl[8] == pytest.approx(100 * a * 64 / 0.333, rel=1e-9)
    assert worst(inl) == pytest.approx(100 * a * 64 / 0.333, rel=1e-9)


def test_sign_of_bow_is_kept():
    codes = np.arange(17)
    values = 0.333 * codes / 16 - 1e-5 * codes * (16 - codes)
    assert worst(endpoint_inl(codes, values)) < 0


def test_falling_transfer_gives_the_same_magnitude():
    codes = np.arange(17)
    rising = 0.333 * codes / 16 + 1e-5 * codes * (16 - codes)
    assert np.allclose(np.abs(endpoint_inl(codes, -rising)), np.abs(endpoint_inl(codes, rising)))


def test_unsorted_codes_give_the_same_answer():
    codes = np.arange(17)
    values = 0.333 * codes / 16 + 1e-5 * codes * (16 - codes)
    order = np.random.default_rng(7).permutation(17)
    assert worst(endpoint_inl(codes[order], values[order])) == pytest.approx(worst(endpoint_inl(codes, values)))


@pytest.mark.parametrize("values", [[0.0, 0.1, 0.1 + 1e-4], [0.0, 0.1 + 1e-4, 0.1]])
def test_too_few_or_flat_fails(values):
    with pytest.raises(ValueError):
        endpoint_inl([0, 1], values[:2])
    with pytest.raises(ValueError):
        endpoint_inl([0, 1, 2], [0.1, 0.2, 0.1])


def test_not_finite_fails():
    with pytest.raises(ValueError):
        endpoint_inl([0, 1, 2], [0.0, np.nan, 0.2])


# WORST VALUE


@pytest.mark.parametrize("values, expected", [([0.1, -0.3, 0.2], -0.3), ([-0.1, 0.3, -0.2], 0.3), ([0.3, -0.1], 0.3), ([-0.1, -0.3], -0.3)])
def test_worst_takes_the_largest_magnitude_in_either_order(values, expected):
    assert worst(values) == expected
    assert worst(values[::-1]) == expected


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        worst([])


# EDGES AND HOLD WINDOWS


def _flag(time, windows, high=1.8):
    flag = np.zeros_like(time)
    for start, end in windows:
        flag[(time >= start) & (time < end)] = high
    return flag


def test_rising_and_falling_edges_are_told_apart():
    time = np.linspace(0, 10e-6, 100001)
    flag = _flag(time, [(2e-6, 3e-6)])
    assert edges(time, flag, 0.9, rising=True) == pytest.approx([2e-6], abs=1e-10)
    assert edges(time, flag, 0.9, rising=False) == pytest.approx([3e-6], abs=1e-10)


def test_hold_windows_skip_an_unfinished_one():
    time = np.linspace(0, 10e-6, 100001)
    flag = _flag(time, [(1e-6, 1.4e-6), (3e-6, 3.4e-6), (9.8e-6, 11e-6)])
    windows = hold_windows(time, flag, 0.9)
    assert len(windows) == 2
    assert windows[1] == pytest.approx((3e-6, 3.4e-6), abs=1e-10)


def test_inverted_flag_gives_other_windows():
    time = np.linspace(0, 10e-6, 100001)
    flag = _flag(time, [(1e-6, 1.4e-6), (3e-6, 3.4e-6)])
    assert hold_windows(time, 1.8 - flag, 0.9)[0][0] == pytest.approx(1.4e-6, abs=1e-10)


# SETTLING


def test_settling_error_of_an_exponential():
    # Settles from 0 towards 0.3 V with 40 ns; 200 ns after the edge the error is 0.3 exp(-5) against
    # the value at 398 ns, which is itself 0.3 exp(-9.95) short.
    tau, start, end = 40e-9, 1e-6, 1.4e-6
    time = np.linspace(0, 2e-6, 400001)
    held = np.where(time > start, 0.3 * (1 - np.exp(-(time - start) / tau)), 0.0)
    final, error = held_samples(time, held, [(start, end)], 200e-9, 2e-9)
    expected_final = 0.3 * (1 - np.exp(-398e-9 / tau))
    assert final[0] == pytest.approx(expected_final, rel=1e-6)
    assert error[0] == pytest.approx(0.3 * (1 - np.exp(-5)) - expected_final, rel=1e-4)
    assert error[0] < 0


def test_settling_window_too_short_fails():
    time = np.linspace(0, 1e-6, 1001)
    with pytest.raises(WaveformError):
        held_samples(time, np.zeros_like(time), [(0.1e-6, 0.25e-6)], 200e-9, 2e-9)


# WAVEFORM TABLES


def test_table_names_are_plain_node_names(tmp_path):
    path = tmp_path / "table.tsv"
    path.write_text("time v(hold_p) hold_n\n0 0.8 0.8\n1e-9 0.81 0.79\n")
    table = read_table(path)
    assert set(table) == {"time", "hold_p", "hold_n"}
    assert table["hold_p"][1] == pytest.approx(0.81)


@pytest.mark.parametrize("name", ["garbled_table.tsv", "short_row_table.tsv", "backwards_table.tsv", "absent.tsv"])
def test_bad_tables_fail(name):
    with pytest.raises(WaveformError):
        read_table(CASES / name)
