"""Finger merging tests."""

from pathlib import Path

import pytest

from jujar import fingers as f
from jujar.phasenet import NetlistError, number

CASES = Path(__file__).resolve().parents[1] / "tests" / "cases"


def device(text, name):
    line = next(line for line in text.splitlines() if line.split()[0] == name)
    words = line.split()
    return words[1:6], {w.split("=")[0]: w.split("=")[1] for w in words[6:]}


def test_parallel_fingers_become_one_device_with_each_sides_areas():
    text, merged = f.merge((CASES / "fingers_pair.spice").read_text())
    assert merged == 2
    nodes, params = device(text, "x1")
    assert nodes == ["d", "g", "a", "a", "sg13_lv_pmos"]
    assert number(params["w"]) == pytest.approx(40e-6)
    assert params["ng"] == "4" and params["l"] == "2u"
    # x2 is turned round: its source side (d) adds to the drain's area
    assert number(params["ad"]) == pytest.approx((3 + 2 + 6) * 1e-12)
    assert number(params["as"]) == pytest.approx((1 + 4 + 5) * 1e-12)
    assert number(params["pd"]) == pytest.approx((3 + 2 + 6) * 1e-6)
    assert number(params["ps"]) == pytest.approx((1 + 4 + 5) * 1e-6)
    assert params["pre_layout"] == "0"


def test_other_lengths_nets_and_elements_stay_as_they_are():
    text, _ = f.merge((CASES / "fingers_pair.spice").read_text())
    names = [line.split()[0] for line in text.splitlines()]
    assert names == [".subckt", "x1", "x4", "x5", "c1", "x6", ".ends"]
    assert device(text, "x4")[1]["w"] == "10u"


@pytest.mark.parametrize("case, why", [
    ("fingers_no_width.spice", "has no w"),
    ("fingers_multiplied.spice", "has m=2"),
])
def test_a_garbled_netlist_fails(case, why):
    with pytest.raises(NetlistError, match=why):
        f.merge((CASES / case).read_text())


def test_the_command_fails_on_a_missing_or_empty_netlist(tmp_path, capsys):
    assert f.main(["fingers", str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    (tmp_path / "empty.spice").write_text("* nothing\n")
    assert f.main(["fingers", str(tmp_path / "empty.spice"), str(tmp_path / "out.spice")]) == 1
    assert "holds no .subckt" in capsys.readouterr().err
    assert f.main(["fingers", str(CASES / "fingers_pair.spice"), str(tmp_path / "out.spice")]) == 0
    assert "merged" in (tmp_path / "out.spice").read_text().splitlines()[0]
