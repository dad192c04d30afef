"""Phase-averaged network tests."""

import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq
from scipy.special import i0

from jujar import phasenet as p

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
VT = 1.380649e-23 * 300.15 / 1.602176634e-19     # ngspice's default 27 C
IS, R0, C0, R1 = 1e-14, 1e3, 159.155e-12, 1e6


def test_flat_names_follow_ngspice_and_ports_take_their_nodes():
    subckts = p.parse_subckts((CASES / "phase_nested.spice").read_text())
    flat = p.flatten(subckts, "outer", "xdut", ["in", "0"])
    names = [(name, nodes) for name, nodes, _, _ in flat]
    assert names == [
        ("xdut.xi.r1", ["in", "xdut.xi.mid"]),
        ("xdut.xi.xm", ["xdut.xi.mid", "0", "0", "0"]),
        ("xdut.c1", ["0", "0"]),
        ("xdut.xj.r1", ["0", "xdut.xj.mid"]),
        ("xdut.xj.xm", ["xdut.xj.mid", "in", "0", "0"]),
    ]
    # local parameter substituted; a value in braces is left to ngspice
    assert flat[1][3] == ["w=2k", "l=1u"]
    assert flat[0][2] == "{rval}"


def test_the_network_holds_every_node_once_and_injects_into_it():
    net, steps, nodes, _ = p.generate([str(CASES / "phase_rect_forward.spice")],
                                      "xdut src n rect", 4, "rect_flat")
    assert nodes == ["src", "xdut.a", "n"]
    assert sum(line.startswith("vphhold") for line in net) == 3
    assert sum(line.startswith("xph") and not line.startswith("xphrest") for line in net) == 4
    assert sum(line.startswith("xphrest") for line in net) == 4
    assert "iphinj2 0 n dc 0 ac 0" in net
    # copy 1 of 4 is a quarter period on: minus the imaginary part
    assert "bph1_1 phn1_1 ph_xdut_a v = 0.000000000*v(phre1) - 1.000000000*v(phim1)" in net
    assert "alter iphinj0 acmag = (i(vphhold0) - i(vphrest0))/4" in steps["inject"]


def test_linear_and_apart_elements_stay_out_of_the_copies():
    net, _, nodes, _ = p.generate([str(CASES / "phase_rect_forward.spice")], "xdut src n rect",
                                  8, "rect_flat", linear=("1k",), apart=("xdut.d1",))
    body = net[1:net.index(".ends rect_flat")]
    assert [line.split()[0] for line in body] == ["c_xdut_c0", "r_xdut_r1", "c_xdut_c1"]
    # their nodes are still held
    assert nodes == ["src", "xdut.a", "n"]
    with pytest.raises(p.NetlistError, match="no element xdut.d9"):
        p.generate([str(CASES / "phase_rect_forward.spice")], "xdut src n rect", 8, "f",
                   apart=("xdut.d9",))


@pytest.mark.parametrize("name, why", [
    ("phase_no_ends.spice", "has no .ends"),
    ("phase_unknown_element.spice", "element kind 'e' not handled"),
    ("phase_missing.spice", "No such file"),
])
def test_a_garbled_or_missing_cell_fails(name, why):
    with pytest.raises(p.NetlistError, match=why):
        p.generate([str(CASES / name)], "xdut a b odd", 8, "flat")


def test_wrong_node_count_and_too_few_phases_fail():
    with pytest.raises(p.NetlistError, match="1 nodes for the 2 ports"):
        p.generate([str(CASES / "phase_rect_forward.spice")], "xdut src rect", 8, "f")
    with pytest.raises(p.NetlistError, match="cannot hold a second-order term"):
        p.generate([str(CASES / "phase_rect_forward.spice")], "xdut src n rect", 2, "f")


def test_the_command_fails_on_a_missing_cell(tmp_path, capsys):
    assert p.main(["phasenet", str(tmp_path / "ph"), "8", "f", "xdut a b odd",
                   str(CASES / "phase_missing.spice")]) == 1
    assert "phasenet:" in capsys.readouterr().err


def expected_shift_uv(forward, vb, amp, freq):
    """Linear DC network of the rectifier with the diode's mean current change injected."""
    sign = 1 if forward else -1

    def residual(vn):                       # diode current equals the load current
        i = vn / R1
        va = vb - R0 * i
        return IS * (math.exp(sign * (va - vn) / VT) - 1) - sign * i

    vn = brentq(residual, -0.5, 0.5) if forward else brentq(residual, -0.5, 0.5)
    i = vn / R1
    vd = sign * (vb - R0 * i - vn)
    gd = IS * math.exp(vd / VT) / VT
    # swing across the diode: the shunt and the diode's own load on node a, n held by 1 uF
    va = amp / (1 + 2j * math.pi * freq * R0 * C0 + R0 * gd)
    di = IS * math.exp(vd / VT) * (i0(abs(va) / VT) - 1)      # mean current out of the anode
    # nodes a, n: conductances and the injected mean currents
    g = np.array([[1 / R0 + gd, -gd], [-gd, gd + 1 / R1]])
    inj = np.array([-di, di]) * sign
    return 1e6 * np.linalg.solve(g, inj)[1]


def run_rect(tmp_path, case, vb, amp, freqs, floor_max=1, moved=None, expect_rc=0):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    tmp_path.mkdir(exist_ok=True)
    assert p.main(["phasenet", str(tmp_path / "phase"), "8", "rect_flat", "xdut src n rect",
                   str(CASES / case)]) == 0
    shutil.copy(ROOT / "benches" / "fixtures" / "phase_control.spice", tmp_path)
    tags = " ".join(f"shift_{i}" for i in range(len(freqs)))
    (tmp_path / "deck.sp").write_text(
        "rectifier test\n"
        f".include {CASES / case}\n"
        ".include phase.spice\n"
        f"vsrc src 0 dc {vb} ac 1\n"
        "xdut src n rect\n"
        ".control\n"
        "op\n"
        + (f"alter vsrc dc = {moved}\n" if moved is not None else "")
        + f"set phamp = {amp}\n"
        "set phsource = vsrc\n"
        "set phout = n\n"
        f"set phfloor_max = {floor_max}\n"
        f"set phtags = ( {tags} )\n"
        f"set phfreqs = ( {' '.join(str(f) for f in freqs)} )\n"
        ".include phase_control.spice\n"
        ".endc\n.end\n")
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True,
                         text=True, timeout=120)
    figures = {}
    for line in run.stdout.splitlines():
        name, sep, value = line.partition(" = ")
        if sep and name.startswith(("shift_", "floor_")):
            figures[name.strip()] = float(value)
    assert run.returncode == expect_rc, run.stdout[-2000:] + run.stderr[-2000:]
    if expect_rc:
        assert "left the held state: no figures" in run.stdout
    return figures


@pytest.mark.parametrize("order", [(1e5, 1e7), (1e7, 1e5)])
def test_a_diode_rectifies_to_its_bessel_mean_and_the_largest_is_picked(tmp_path, order):
    figures = run_rect(tmp_path, "phase_rect_forward.spice", 0.52, 0.01, order)
    for k, f in enumerate(order):
        want = expected_shift_uv(True, 0.52, 0.01, f)
        assert figures[f"shift_{k}_signed_uv"] == pytest.approx(want, rel=0.005)
    low = expected_shift_uv(True, 0.52, 0.01, 1e5)
    assert low > 500                                          # hundreds of uV, upward
    assert figures["shift_max_uv"] == pytest.approx(low, rel=0.005)


def test_a_diode_out_of_the_node_pulls_it_down(tmp_path):
    figures = run_rect(tmp_path, "phase_rect_reverse.spice", -0.52, 0.01, (1e5,))
    want = expected_shift_uv(False, -0.52, 0.01, 1e5)
    assert want < -500
    assert figures["shift_0_signed_uv"] == pytest.approx(want, rel=0.005)
    assert figures["shift_max_uv"] == pytest.approx(-want, rel=0.005)


def test_the_floor_is_printed_and_a_shift_near_it_is_not(tmp_path):
    figures = run_rect(tmp_path / "a", "phase_rect_forward.spice", 0.52, 0.01, (1e5,))
    # a thousandth of the amplitude: a millionth of the shift
    assert abs(figures["floor_uv"]) < 1e-5 * figures["shift_max_uv"]
    figures = run_rect(tmp_path / "b", "phase_rect_forward.spice", 0.52, 0.01, (1e5,),
                       floor_max=-1)
    assert "shift_max_uv" not in figures and "shift_0_signed_uv" in figures


def test_plain_elements_by_kind_and_instances_by_gate_stay_out(tmp_path):
    net, _, nodes, _ = p.generate([str(CASES / "phase_nested.spice")], "xdut in 0 outer", 4,
                                  "f", kinds=("r", "c"), gates=("in",))
    body = net[1:net.index(".ends f")]
    # xj.xm has its gate on in; xi.xm (gate on ground) stays in the copies
    assert [line.split()[0] for line in body] == ["xdut_xi_xm"]
    assert nodes == ["in", "xdut.xi.mid", "xdut.xj.mid"]
    with pytest.raises(p.NetlistError, match="no instance with its gate on xdut.xi.mid"):
        p.generate([str(CASES / "phase_nested.spice")], "xdut in 0 outer", 4, "f",
                   gates=("xdut.xi.mid",))


def test_parallel_fingers_merge_into_one_with_their_summed_areas():
    net, _, _, _ = p.generate([str(CASES / "phase_parallel.spice")], "xdut a b par", 4, "f",
                              merge=True)
    body = net[1:net.index(".ends f")]
    # x1 + x2 + two of x3: m = 4, areas the mean; the dummy x4 carries nothing
    assert body[0].split()[:5] == ["xdut_x1", "n0", "n1", "0", "0"]
    fields = dict(w.split("=") for w in body[0].split()[6:])
    assert float(fields["m"]) == 4
    assert float(fields["as"]) == pytest.approx(0.3e-12)
    assert float(fields["ad"]) == pytest.approx(0.3e-12)
    assert float(fields["ps"]) == pytest.approx(2e-6)
    assert float(fields["pd"]) == pytest.approx(2e-6)
    assert [line.split()[0] for line in body] == ["xdut_x1", "xdut_x5", "xdut_x6"]
    # unmerged, every instance but none dropped
    net, _, _, _ = p.generate([str(CASES / "phase_parallel.spice")], "xdut a b par", 4, "f")
    assert len(net[1:net.index(".ends f")]) == 6


def test_spice_numbers_read_their_suffixes():
    assert p.number("1.28895m") == pytest.approx(1.28895e-3)     # milli, not mega
    assert p.number("2meg") == pytest.approx(2e6)
    assert p.number("20.68u") == pytest.approx(20.68e-6)
    assert p.number("0.24427n") == pytest.approx(0.24427e-9)
    assert p.number("1e-12") == pytest.approx(1e-12)
    with pytest.raises(p.NetlistError, match="not a number"):
        p.number("ad")


def test_an_op_away_from_the_held_state_gives_no_figure(tmp_path):
    # the source moves after the op that the copies were held at
    figures = run_rect(tmp_path, "phase_rect_forward.spice", 0.52, 0.01, (1e5,), moved=0.6,
                       expect_rc=1)
    assert figures == {}
