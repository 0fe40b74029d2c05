import pytest

from ppgchannel.trim import FULL_SCALE, TrimError, pins, read_code, search, worst


def _linear(offset, step):
    return lambda code: offset + step * code


@pytest.mark.parametrize("offset, step", [(12.4e-3, -1.9e-3), (12.4e-3, 1.9e-3), (-7.1e-3, -1.9e-3), (-7.1e-3, 1.9e-3)])
def test_both_dac_polarities_and_offset_signs_reach_the_nearest_code(offset, step):
    result = search(_linear(offset, step))
    best = min(range(-FULL_SCALE, FULL_SCALE + 1), key=lambda code: abs(offset + step * code))
    assert result.code == best
    assert abs(result.offset_after) <= abs(step) / 2 + 1e-12
    assert result.offset_before == offset


def test_search_takes_few_frames():
    result = search(_linear(12.4e-3, -1.9e-3))
    assert len(result.measured) <= 8


def test_offset_beyond_range_ends_at_full_scale():
    result = search(_linear(80e-3, -1.9e-3))
    assert result.code == FULL_SCALE
    result = search(_linear(80e-3, 1.9e-3))
    assert result.code == -FULL_SCALE


def test_nonlinear_dac_still_converges_to_the_best_neighbour():
    # A DAC whose code 16 is 5% strong: the search must still land on the code nearest zero among its neighbours.
    def measure(code):
        strong = 0.05 * 1.9e-3 * 16 if abs(code) >= 16 else 0.0
        return 30e-3 - (1.9e-3 * code + (strong if code > 0 else -strong))

    result = search(measure)
    assert abs(result.offset_after) < 1.9e-3


def test_zero_offset_stops_at_once():
    result = search(_linear(0.0, 1.9e-3))
    assert result.code == 0 and len(result.measured) == 1


def test_dead_dac_fails():
    with pytest.raises(TrimError):
        search(_linear(5e-3, 0.0))


def test_nan_measurement_fails():
    with pytest.raises(TrimError):
        search(lambda code: float("nan"))


@pytest.mark.parametrize("code, expected", [(0, 0), (5, 0b000101), (-5, 0b100101), (31, 0b011111), (-31, 0b111111)])
def test_pins_are_sign_magnitude(code, expected):
    assert pins(code) == expected


def test_pins_out_of_range_fail():
    with pytest.raises(ValueError):
        pins(32)


SEARCH_OUTPUT = """step0_code = 0
step0_offset_mv = 7.6900
trim_code = -4
trim_pins = 36
offset_after_mv = 0.2200
"""


@pytest.mark.parametrize("text, expected", [(SEARCH_OUTPUT, -4), ("trim_code = 31\n", 31), ("trim_code=+7\n", 7)])
def test_code_is_read_from_the_search_output(text, expected):
    assert read_code(text) == expected


@pytest.mark.parametrize("text", [
    "",
    "offset_after_mv = 0.22\n",
    "trim_code = 4.5\n",
    "trim_code = four\n",
    "trim_code = \n",
    "trim_code = 32\n",
    "trim_code = -40\n",
    "trim_code = 4\ntrim_code = 5\n",
    "step0_trim_code = 4\n",
])
def test_missing_or_garbled_code_fails(text):
    with pytest.raises(TrimError):
        read_code(text)


@pytest.mark.parametrize("offsets, expected", [
    ([0.4e-3, -1.2e-3], -1.2e-3),
    ([-1.2e-3, 0.4e-3], -1.2e-3),
    ([0.4e-3, 1.3e-3, -1.2e-3], 1.3e-3),
    ([-1.2e-3, 1.3e-3, 0.4e-3], 1.3e-3),
    ([2e-3], 2e-3),
])
def test_worst_offset_keeps_its_sign_in_either_order(offsets, expected):
    assert worst(offsets) == expected


@pytest.mark.parametrize("offsets", [[], [float("nan"), 1e-3], [1e-3, float("inf")], ["garbled"], [None]])
def test_worst_of_nothing_or_garbage_fails(offsets):
    with pytest.raises(TrimError):
        worst(offsets)
