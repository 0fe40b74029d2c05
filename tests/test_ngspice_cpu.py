import os
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "scripts"))
import ngspice_cpu  # noqa: E402


def test_own_stat_fields_are_read_by_their_numbers():
    name, fields = ngspice_cpu.stat_fields(os.getpid())
    assert name.startswith("python")
    assert int(fields[3]) == os.getppid()
    assert int(fields[13]) >= 0 and int(fields[14]) >= 0


def test_no_ngspice_above_fails():
    with pytest.raises(RuntimeError, match="no ngspice process"):
        ngspice_cpu.ngspice_pid(os.getpid())


def test_command_outside_ngspice_exits_one(capsys):
    assert ngspice_cpu.main() == 1
    assert "ngspice_cpu:" in capsys.readouterr().err
