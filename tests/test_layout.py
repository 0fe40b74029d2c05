import importlib.util

import klayout.db as db

from conftest import ROOT

spec = importlib.util.spec_from_file_location("sampler_layout", ROOT / "layout" / "sampler.py")
sampler = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sampler)

PORTS = ["vss", "vcm", "out_p", "out_n", "hold_p", "hold_n", "g1_p", "g1_n", "g_s2f", "g_s2s", "g_s3", "g_s4"]
PROBED = ["cm_p", "cm_n", "sig_p", "sig_n", "r1m_p", "r1m_n", "r1_p", "r1_n"]


def _positions(kind):
    rows = len(sampler.PATTERN)
    return [(rows - 1 - index, column) for index, line in enumerate(sampler.PATTERN)
            for column, unit in enumerate(line) if unit == kind]


def test_eight_units_a_side_on_a_common_centroid():
    a, b = _positions("A"), _positions("B")
    assert len(a) == len(b) == 8
    centre = ((len(sampler.PATTERN) - 1) / 2, (len(sampler.PATTERN[0]) - 1) / 2)
    for units in (a, b):
        assert sum(row for row, _ in units) / 8 == centre[0]
        assert sum(column for _, column in units) / 8 == centre[1]


def test_dummy_ring_and_point_symmetry():
    rows, columns = len(sampler.PATTERN), len(sampler.PATTERN[0])
    for row, column in _positions("A") + _positions("B"):
        assert 0 < row < rows - 1 and 0 < column < columns - 1
    assert sorted((rows - 1 - row, columns - 1 - column) for row, column in _positions("A")) == sorted(_positions("B"))


def test_ports_and_probed_nets_are_labelled_on_metal(tmp_path):
    path = tmp_path / "sampler.gds"
    sampler.build(str(path))
    layout = db.Layout()
    layout.read(str(path))
    assert [cell.name for cell in layout.top_cells()] == ["sampler"]
    top = layout.top_cell()
    labels = set()
    for layer, purpose in sampler.LABELS.values():
        index = layout.find_layer(layer, purpose)
        if index is not None:
            labels |= {shape.text_string for shape in top.shapes(index).each() if shape.is_text()}
    assert set(PORTS + PROBED) <= labels
