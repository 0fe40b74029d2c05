import pytest

from ppgchannel.benchdeck import BenchDeckError, compose, environment


def test_deck_reads_in_project_includes_and_links_the_cosimulation(tmp_path):
    root, folder = tmp_path / "root", tmp_path / "run"
    (root / "benches").mkdir(parents=True)
    folder.mkdir()
    (root / "model.vvp").write_text("")
    (root / "benches" / "inner.inc").write_text('.model seq d_cosim(simulation="ivlng" sim_args=["$ROOT/model.vvp"])\n')
    (root / "benches" / "outer.inc").write_text(".include $ROOT/benches/inner.inc\nR1 a b 1k\n")
    body = root / "benches" / "trim.cir"
    body.write_text("Title line\n.include $ROOT/benches/outer.inc\n.tran 1n 1u\n")
    deck = compose(root, "/kit/header.spice", "/run/cells.spice", body, folder)
    lines = deck.read_text().splitlines()
    assert deck.name == "trim.sp"
    assert lines[:4] == ["Title line", ".param iref=10u", ".include /kit/header.spice", ".include /run/cells.spice"]
    assert 'sim_args=["./cosim0.vvp"]' in deck.read_text()
    assert (folder / "cosim0.vvp").resolve() == (root / "model.vvp").resolve()
    assert "R1 a b 1k" in lines and ".include" not in "\n".join(lines[4:])
    assert lines[-1] == ".end"


def test_missing_include_or_model_fails(tmp_path):
    (tmp_path / "body.cir").write_text(f"Title\n.include {tmp_path}/absent.inc\n")
    with pytest.raises(BenchDeckError, match="absent.inc is missing"):
        compose(tmp_path, "h", "n", tmp_path / "body.cir", tmp_path)
    (tmp_path / "body.cir").write_text('Title\n.model m d_cosim(sim_args=["/nowhere/model.vvp"])\n')
    with pytest.raises(BenchDeckError, match="make build"):
        compose(tmp_path, "h", "n", tmp_path / "body.cir", tmp_path)


def test_environment_gives_paths_and_numbers(monkeypatch, tmp_path):
    for name, value in (("DIR", tmp_path), ("HEADER", "h.spice"), ("NETLIST", "c.spice"), ("VDD", "1.62")):
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    folder, header, netlist, vdd = environment("VDD")
    assert (folder, header.name, netlist.name, vdd) == (tmp_path, "h.spice", "c.spice", 1.62)


@pytest.mark.parametrize("vdd", [None, "high"])
def test_incomplete_environment_fails(monkeypatch, tmp_path, vdd):
    for name, value in (("DIR", tmp_path), ("HEADER", "h.spice"), ("NETLIST", "c.spice")):
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    if vdd is None:
        monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_VDD", vdd)
    with pytest.raises(BenchDeckError, match="incomplete"):
        environment("VDD")
