import sys

import pytest

from conftest import CASES, ROOT

sys.path.insert(0, str(ROOT / "scripts"))
import ramp_summary  # noqa: E402
from corners import SweepError  # noqa: E402

FOLDERS = CASES / "ramp_summary"


def test_rows_in_order_with_values():
    lines = ramp_summary.summary(FOLDERS / "good")
    assert lines == [
        "held full scale (convert_tt, tt): 321.3 mV",
        "held INL, endpoint fit (inl, tt): 0.001 %",
        "held error 200 ns after the hold edge (settle, tt): 0.001 mV",
        "largest gate-source or gate-drain voltage (gate_stress, tt): 1.799 V",
    ]


def test_missing_row_fails():
    with pytest.raises(SweepError, match="no inl row"):
        ramp_summary.summary(FOLDERS / "missing")


def test_garbled_value_fails():
    with pytest.raises(SweepError, match="garbled"):
        ramp_summary.summary(FOLDERS / "garbled")


def test_missing_folder_fails_with_exit_one(tmp_path, capsys):
    assert ramp_summary.main([str(tmp_path / "none")]) == 1
    assert "ramp_summary:" in capsys.readouterr().err
