"""Kit layout rule figure tests."""

import importlib.util
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

import klayout.db as db

SCRIPT = Path(__file__).resolve().parent.parent / "layout" / "rules.py"
spec = importlib.util.spec_from_file_location("layout_rules", SCRIPT)
rules = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rules)

RULE = {r.name: r for r in rules.WIDE_RULES}


class Block:
    """A one-cell layout drawn in um."""

    def __init__(self, name="block"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)

    def box(self, layer, x0, y0, x1, y1):
        self.cell.shapes(self.layout.layer(*layer)).insert(db.DBox(x0, y0, x1, y1))

    def tie(self, x0, y0, x1, y1, contact=True):
        self.box(rules.ACTIV, x0, y0, x1, y1)
        self.box(rules.PSD, x0, y0, x1, y1)
        if contact:
            cx, cy = (x0 + x1) / 2, (y0 + y1) / 2
            self.box(rules.CONT, cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08)

    def nplus(self, x0, y0, x1, y1):
        self.box(rules.ACTIV, x0, y0, x1, y1)

    def metal(self, layer, x0, y0, x1, y1):
        self.box(rules.METALS[layer], x0, y0, x1, y1)

    def lu(self):
        return rules.measure_lu(self.layout, self.cell)

    def wide(self, name):
        return rules.measure_wide(self.layout, self.cell, RULE[name])

    def write(self, path):
        self.layout.write(str(path))
        return path


def run(paths, *extra):
    lines = []
    code = rules.main([str(p) for p in paths] + list(extra), out=lines.append)
    return code, lines


def bar_tie_block():
    """A tall contacted tie whose right edge is the line x = 0."""
    block = Block()
    block.tie(-1, -20, 0, 40)
    return block


# ---- LU.b: known answers ----

def test_lu_far_edge_of_an_area_15_um_away():
    block = bar_tie_block()
    block.nplus(10, 0, 15, 2)
    lu = block.lu()
    assert lu["largest"] == pytest.approx(15.0, abs=1e-3)
    assert lu["at"][0] == pytest.approx(15.0, abs=1e-3)
    assert lu["bound"] - lu["largest"] <= 1e-3


def test_lu_area_25_um_away_fails(tmp_path):
    block = bar_tie_block()
    block.nplus(20, 0, 25, 2)
    assert block.lu()["largest"] == pytest.approx(25.0, abs=1e-3)
    code, lines = run([block.write(tmp_path / "far.gds")])
    assert code != 0 and lines[-1] == "FAIL"
    assert any(line.startswith("block LU.b largest_um = 25.000 (limit 20)") for line in lines)


def test_lu_near_edge_within_limit_far_edge_beyond_fails(tmp_path):
    block = bar_tie_block()
    block.nplus(18, 0, 25, 2)  # nearest point 18 um, farthest 25 um
    assert block.lu()["largest"] == pytest.approx(25.0, abs=1e-3)
    code, _ = run([block.write(tmp_path / "long.gds")])
    assert code != 0


def test_lu_distance_is_euclidean():
    block = Block()
    block.tie(0, 0, 1, 1)
    block.nplus(10, 0, 13, 4)
    assert block.lu()["largest"] == pytest.approx(math.hypot(12, 3), abs=1e-3)


def test_lu_largest_inside_an_area_not_at_a_corner():
    block = Block()
    for x0, y0, x1, y1 in [(-16, -16, 16, -15), (-16, 15, 16, 16), (-16, -16, -15, 16), (15, -16, 16, 16)]:
        block.tie(x0, y0, x1, y1)
    block.nplus(-14, -14, 14, 14)
    lu = block.lu()
    assert lu["largest"] == pytest.approx(15.0, abs=1e-3)
    assert math.hypot(*lu["at"]) < 0.01


def test_lu_largest_on_an_edge_between_two_ties():
    block = Block()
    block.tie(-1, -20, 0, 20)
    block.tie(30, -20, 31, 20)
    block.nplus(1, 0, 29, 1)
    lu = block.lu()
    assert lu["largest"] == pytest.approx(15.0, abs=1e-3)
    assert lu["at"][0] == pytest.approx(15.0, abs=0.01)


@pytest.mark.parametrize("far_first", [False, True])
@pytest.mark.parametrize("near, far", [(15, 25), (12, 18)])
def test_lu_worst_of_two_areas_in_both_orders(far_first, near, far):
    block = bar_tie_block()
    areas = [(near - 2, 0, near, 2), (far - 2, 10, far, 12)]
    for area in (reversed(areas) if far_first else areas):
        block.nplus(*area)
    lu = block.lu()
    assert lu["areas"] == 2
    assert lu["largest"] == pytest.approx(far, abs=1e-3)
    assert lu["at"][1] >= 10


# ---- LU.b: which shapes count ----

@pytest.mark.parametrize("layer", ["NWELL", "NSD_BLOCK", "PWELL_BLOCK"])
def test_lu_n_active_in_nwell_or_under_a_block_is_not_counted(layer):
    # the far area (60 um from the tie) is covered: only the near one counts
    block = bar_tie_block()
    block.nplus(10, 0, 15, 2)
    block.nplus(60, 0, 62, 2)
    block.box(getattr(rules, layer), 59, -1, 63, 3)
    assert block.lu()["largest"] == pytest.approx(15.0, abs=1e-3)


@pytest.mark.parametrize("kind", ["no contact", "in n-well"])
def test_lu_p_active_that_ties_nothing_is_not_a_tie(kind):
    block = bar_tie_block()
    block.nplus(10, 0, 15, 2)
    block.tie(16, 0, 17, 2, contact=(kind != "no contact"))
    if kind == "in n-well":
        block.box(rules.NWELL, 15.5, -1, 18, 3)
    assert block.lu()["largest"] == pytest.approx(15.0, abs=1e-3)


def disc(radius_um, inscribed, sides=256):
    r = radius_um * 1000 / (1 if inscribed else math.cos(math.pi / sides))
    return db.Polygon([db.Point(round(r * math.cos(2 * math.pi * k / sides)),
                                round(r * math.sin(2 * math.pi * k / sides))) for k in range(sides)])


def test_lu_agrees_with_ties_grown_by_discs():
    block = Block()
    block.tie(0, 0, 1, 1)
    block.tie(23, 3, 24, 9)
    block.tie(5, 21, 12, 22)
    block.nplus(3, 4, 9, 6)
    block.nplus(3, 4, 5, 17)  # an L with the bar above
    block.nplus(14, 12, 20, 19)
    block.nplus(-6, 10, -2, 13)
    lu = block.lu()
    nact, ties = rules.lu_regions(block.layout, block.cell)
    assert (nact - ties.minkowski_sum(disc(lu["largest"] + 0.005, inscribed=True))).is_empty()
    assert not (nact - ties.minkowski_sum(disc(lu["largest"] - 0.005, inscribed=False))).is_empty()


def test_lu_no_tie_fails(tmp_path):
    block = Block()
    block.nplus(0, 0, 2, 2)
    assert math.isinf(block.lu()["largest"])
    code, lines = run([block.write(tmp_path / "untied.gds")])
    assert code != 0 and lines[-1] == "FAIL"


def test_lu_no_n_active_prints_none_and_passes(tmp_path):
    block = bar_tie_block()
    block.metal("Metal1", 0, 0, 0.2, 2)
    code, lines = run([block.write(tmp_path / "taps.gds")])
    assert "block LU.b largest_um = none" in "\n".join(lines)
    assert code == 0 and lines[-1] == "PASS"


# ---- wide-line space ----

def pair(block, layer, width, space, run=5.0, x=0.0, y=0.0, other=0.16):
    """A wide line and a neighbour facing it over a run from its foot."""
    block.metal(layer, x, y, x + width, y + 5.0)
    block.metal(layer, x + width + space, y, x + width + space + other, y + run)


@pytest.mark.parametrize("layer, name, good, bad", [
    ("Metal1", "M1.e", 0.25, 0.20),
    ("Metal2", "M2.e", 0.25, 0.20),
    ("Metal5", "M5.e", 0.25, 0.20),
])
def test_wide_space_e(layer, name, good, bad):
    ok, short = Block(), Block()
    pair(ok, layer, 0.5, good)
    pair(short, layer, 0.5, bad)
    assert ok.wide(name)["smallest"] == pytest.approx(good, abs=1e-6)
    assert ok.wide(name)["violations"] == 0
    assert short.wide(name)["smallest"] == pytest.approx(bad, abs=1e-6)
    assert short.wide(name)["violations"] == 1


@pytest.mark.parametrize("layer, name", [("Metal1", "M1.f"), ("Metal2", "M2.f")])
def test_wide_space_f_over_10_um(layer, name):
    ok, short = Block(), Block()
    for block, space in ((ok, 0.65), (short, 0.5)):
        block.metal(layer, 0, 0, 12, 12)
        block.metal(layer, 12 + space, 0, 12.5 + space, 12)
    assert ok.wide(name)["smallest"] == pytest.approx(0.65, abs=1e-6)
    assert ok.wide(name)["violations"] == 0
    assert short.wide(name)["smallest"] == pytest.approx(0.5, abs=1e-6)
    assert short.wide(name)["violations"] == 1
    assert short.wide(name.replace(".f", ".e"))["violations"] == 0


def test_wide_space_f_run_of_9_um_does_not_count():
    block = Block()
    block.metal("Metal1", 0, 0, 12, 12)
    block.metal("Metal1", 12.5, 0, 13, 9)
    assert block.wide("M1.f")["smallest"] is None
    assert block.wide("M1.f")["violations"] == 0


@pytest.mark.parametrize("run, counts", [(0.8, False), (1.0, False), (1.2, True)])
def test_wide_space_needs_a_run_above_1_um(run, counts):
    block = Block()
    pair(block, "Metal1", 0.5, 0.20, run=run)
    w = block.wide("M1.e")
    assert w["violations"] == (1 if counts else 0)
    assert (w["smallest"] is not None) == counts


@pytest.mark.parametrize("layer, name, width, counts", [
    ("Metal1", "M1.e", 0.30, False), ("Metal1", "M1.e", 0.31, True),
    ("Metal3", "M3.e", 0.39, False), ("Metal3", "M3.e", 0.40, True),
])
def test_wide_space_needs_a_line_wider_than_the_width(layer, name, width, counts):
    block = Block()
    pair(block, layer, width, 0.20)
    assert block.wide(name)["violations"] == (1 if counts else 0)


def test_wide_space_between_two_wide_lines_counts_once():
    block = Block()
    pair(block, "Metal1", 0.5, 0.20, other=0.5)
    w = block.wide("M1.e")
    assert w["smallest"] == pytest.approx(0.20, abs=1e-6)
    assert w["violations"] == 1


@pytest.mark.parametrize("close_first", [True, False])
def test_wide_space_smallest_of_two_in_both_orders(close_first):
    block = Block()
    spaces = [(0.25, 0.0), (0.30, 20.0)]
    for space, x in (spaces if close_first else reversed(spaces)):
        pair(block, "Metal2", 0.5, space, x=x)
    w = block.wide("M2.e")
    assert w["smallest"] == pytest.approx(0.25, abs=1e-6)
    assert w["violations"] == 0


def test_topmetal2_space_beside_wide_lines():
    ok, short = Block(), Block()
    pair(ok, "TopMetal2", 6.0, 5.5, run=60.0, other=2.0)
    pair(short, "TopMetal2", 6.0, 4.0, run=60.0, other=2.0)
    for block in (ok, short):  # lengthen the wide line to 60 um
        block.metal("TopMetal2", 0, 5, 6, 60)
    assert ok.wide("TM2.bR")["smallest"] == pytest.approx(5.5, abs=1e-6)
    assert ok.wide("TM2.bR")["violations"] == 0
    assert short.wide("TM2.bR")["smallest"] == pytest.approx(4.0, abs=1e-6)
    assert short.wide("TM2.bR")["violations"] == 1


def test_topmetal2_run_of_40_um_or_inductor_does_not_count():
    short_run, inductor = Block(), Block()
    short_run.metal("TopMetal2", 0, 0, 6, 60)
    short_run.metal("TopMetal2", 10, 0, 12, 40)
    inductor.metal("TopMetal2", 0, 0, 6, 60)
    inductor.metal("TopMetal2", 10, 0, 12, 60)
    inductor.box(rules.IND, -1, -1, 13, 61)
    assert short_run.wide("TM2.bR")["violations"] == 0
    assert inductor.wide("TM2.bR")["violations"] == 0
    assert inductor.wide("TM2.bR")["smallest"] is None


def test_no_wide_line_prints_none_and_passes(tmp_path):
    block = bar_tie_block()
    block.nplus(10, 0, 15, 2)
    block.metal("Metal1", 0, 0, 0.2, 5)
    block.metal("Metal1", 0.4, 0, 0.6, 5)
    code, lines = run([block.write(tmp_path / "narrow.gds")])
    text = "\n".join(lines)
    assert "block M1.e smallest_um = none" in text
    assert "block TM2.bR smallest_um = none" in text
    assert "block LU.b largest_um = 15.000 (limit 20)" in text
    assert code == 0 and lines[-1] == "PASS"


def test_wide_space_violation_fails_the_run(tmp_path):
    block = bar_tie_block()
    block.nplus(10, 0, 15, 2)
    pair(block, "Metal1", 0.5, 0.20, y=10)
    code, lines = run([block.write(tmp_path / "close.gds")])
    assert any(line.startswith("block M1.e smallest_um = 0.200") and line.endswith("violations = 1")
               for line in lines)
    assert code != 0 and lines[-1] == "FAIL"


# ---- inputs ----

def test_missing_file_fails(tmp_path):
    with pytest.raises(rules.RulesError, match="no such file"):
        rules.load(tmp_path / "absent.gds")
    code, lines = run([tmp_path / "absent.gds"])
    assert code != 0 and lines[-1] == "FAIL"


@pytest.mark.parametrize("kind", ["random bytes", "text", "truncated"])
def test_garbled_file_fails(tmp_path, kind):
    path = tmp_path / "garbled.gds"
    if kind == "random bytes":
        path.write_bytes(bytes((i * 97 + 13) % 256 for i in range(4000)))
    elif kind == "text":
        path.write_text("not a layout\n")
    else:
        good = bar_tie_block().write(tmp_path / "good.gds")
        path.write_bytes(good.read_bytes()[:200])
    with pytest.raises(rules.RulesError, match="unreadable"):
        rules.load(path)
    code, lines = run([path])
    assert code != 0 and lines[-1] == "FAIL"


def test_one_bad_file_among_good_ones_fails(tmp_path):
    block = bar_tie_block()
    block.nplus(10, 0, 15, 2)
    good = block.write(tmp_path / "good.gds")
    code, lines = run([good, tmp_path / "absent.gds", good])
    assert code != 0 and lines[-1] == "FAIL"


def test_empty_cell_fails(tmp_path):
    code, lines = run([Block().write(tmp_path / "empty.gds")])
    assert code != 0 and lines[-1] == "FAIL"


def test_cell_without_kit_layers_fails(tmp_path):
    block = Block()
    block.box((63, 0), 0, 0, 5, 5)
    with pytest.raises(rules.RulesError, match="no Activ and no metal"):
        rules.load(block.write(tmp_path / "foreign.gds"))


def test_two_top_cells_need_a_name(tmp_path):
    block = bar_tie_block()
    block.nplus(10, 0, 15, 2)
    other = block.layout.create_cell("other")
    other.shapes(block.layout.layer(*rules.ACTIV)).insert(db.DBox(0, 0, 1, 1))
    path = block.write(tmp_path / "two.gds")
    code, lines = run([path])
    assert code != 0 and "2 top cells" in "\n".join(lines)
    code, lines = run([path], "--top", "block")
    assert code == 0 and lines[-1] == "PASS"
    code, _ = run([path], "--top", "absent")
    assert code != 0


def test_command_line(tmp_path):
    ok = bar_tie_block()
    ok.nplus(10, 0, 15, 2)
    far = bar_tie_block()
    far.nplus(20, 0, 25, 2)
    paths = [str(ok.write(tmp_path / "ok.gds")), str(far.write(tmp_path / "far.gds"))]
    done = subprocess.run([sys.executable, str(SCRIPT), paths[0]], capture_output=True, text=True)
    assert done.returncode == 0 and done.stdout.splitlines()[-1] == "PASS"
    done = subprocess.run([sys.executable, str(SCRIPT)] + paths, capture_output=True, text=True)
    assert done.returncode != 0 and done.stdout.splitlines()[-1] == "FAIL"


def test_a_crash_in_a_measurement_fails(tmp_path, monkeypatch):
    block = bar_tie_block()
    block.nplus(10, 0, 15, 2)
    path = block.write(tmp_path / "ok.gds")

    def broken(layout, cell):
        raise ValueError("broken")

    monkeypatch.setattr(rules, "measure_lu", broken)
    code, lines = run([path])
    assert code != 0 and lines[-1] == "FAIL"


# ---- the kit's numbers ----

def kit_deck():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    deck = Path(root) / "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks"
    assert deck.is_dir(), f"no DRC deck under {deck}"
    return deck


def test_layer_numbers_match_the_kit():
    text = (kit_deck() / "layers_def.drc").read_text()
    kit = {name: (int(a), int(b)) for name, a, b in re.findall(r"^(\w+) = get_polygons\((\d+), (\d+)\)", text, re.M)}
    ours = {"activ_drw": rules.ACTIV, "cont_drw": rules.CONT, "nsd_block": rules.NSD_BLOCK,
            "psd_drw": rules.PSD, "ind_drw": rules.IND, "nwell_drw": rules.NWELL,
            "pwell_block": rules.PWELL_BLOCK, "digisub_drw": rules.DIGISUB}
    ours.update({name.lower() + "_drw": layer for name, layer in rules.METALS.items()})
    assert {name: kit.get(name) for name in ours} == ours


def test_rule_values_match_the_kit():
    kit = json.loads((kit_deck() / "sg13g2_tech_default.json").read_text())["drc_rules"]
    assert kit["LU_b"] == rules.LU_B_UM
    for rule in rules.WIDE_RULES:
        key = {"M1": "M1", "TM2": "TM2"}.get(rule.name.split(".")[0], "Mn")
        key += "_" + rule.name.split(".")[1]
        assert (kit[key], kit[key + "_w"], kit[key + "_cr"]) == (rule.space_um, rule.width_um, rule.run_um), rule.name

