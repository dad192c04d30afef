"""Baseline command bench tests."""

from pathlib import Path

import pytest

from jujar import baseline as b

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def test_the_deck_takes_the_signoff_netlist_in_place_of_the_listed_cells():
    lines = b.deck_lines(CASES / "baseline_deck.sp", Path("/run/header.spice"),
                         Path("/run/cells.spice"))
    assert lines[:3] == ["baseline deck case", ".include /run/header.spice",
                         ".include /run/cells.spice"]
    includes = [line for line in lines if line.startswith(".include")]
    # listed cells gone, the level above and the well from cells/, fixtures beside the run
    assert includes == [".include /run/header.spice", ".include /run/cells.spice",
                        f".include {ROOT / 'cells' / 'jujar_nwell.spice'}",
                        f".include {ROOT / 'cells' / 'jujar_channel.spice'}",
                        ".include electrode.spice"]
    assert lines[-2:] == ["vsup vdd 0 dc 1.2", ".end"]


def test_an_include_it_does_not_know_fails():
    with pytest.raises(b.BenchError, match="include not understood"):
        b.deck_lines(CASES / "baseline_odd_include.sp", Path("/h"), Path("/n"))


def test_the_bench_deck_is_understood():
    lines = b.deck_lines(b.DECK, Path("/h"), Path("/n"))
    assert ".include phase.spice" in lines and ".include phase_control.spice" in lines


def test_outside_signoff_or_with_a_missing_netlist_it_fails(tmp_path, capsys, monkeypatch):
    with pytest.raises(b.BenchError, match="SIGNOFF_DIR is not set"):
        b.run({})
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    env = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(header),
           "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"), "PDK_ROOT": "/nokit"}
    with pytest.raises(b.BenchError, match="cells.spice is missing"):
        b.run(env)
    (tmp_path / "cells.spice").write_text("* cells\n")
    with pytest.raises(b.BenchError, match="kit's .spiceinit"):
        b.run(env)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert b.main(["baseline"]) == 1
    assert "baseline: FAILED: SIGNOFF_DIR is not set" in capsys.readouterr().err

