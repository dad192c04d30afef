"""Channel model: known answers."""

import json
import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from jujar import model
from jujar import modelbench
from jujar import phasenet

K = 2e-4        # square-law constant, A/V^2
VT = 0.4        # threshold, V


def square_law(vgs, vds=0.0):
    """Saturated square law with a small output conductance."""
    return K * max(vgs - VT, 0.0) ** 2 * (1 + 0.1 * vds)


def stencil_currents(f, v0, h):
    m = len(v0)
    return {p: f(*[v0[i] + p[i] * h for i in range(m)]) for p in model.stencil(m)}


def test_stencil_counts_points():
    assert len(model.stencil(1)) == 3
    assert len(model.stencil(2)) == 9
    assert len(model.stencil(3)) == 19
    assert len(set(model.stencil(3))) == 19


def test_square_law_rectified_current_closed_form():
    # I = K (v - VT)^2 with v = V0 + a cos: the mean rises by K a^2 / 2
    a = 0.03
    h = model.hessian(stencil_currents(square_law, [0.6], 2e-3), 2e-3)
    di = model.rectified_current(h, [a])
    assert di == pytest.approx(K * a ** 2 / 2, rel=1e-6)


def test_rectified_current_depends_on_amplitude_not_phase():
    h = model.hessian(stencil_currents(square_law, [0.6], 2e-3), 2e-3)
    a = 0.02
    assert model.rectified_current(h, [a * 1j]) == pytest.approx(K * a ** 2 / 2, rel=1e-6)
    assert model.rectified_current(h, [2 * a]) == pytest.approx(4 * K * a ** 2 / 2, rel=1e-6)


def test_cross_term_sign_follows_relative_phase():
    # I = K vg vd: mean K/2 Re(Vg Vd*), + in phase, - in antiphase, 0 in quadrature
    def bilinear(vg, vd):
        return K * vg * vd
    h = model.hessian(stencil_currents(bilinear, [0.5, 0.3], 1e-3), 1e-3)
    assert h[0, 1] == pytest.approx(K, rel=1e-6)
    assert h[0, 0] == pytest.approx(0, abs=1e-9)
    a, b = 0.02, 0.05
    assert model.rectified_current(h, [a, b]) == pytest.approx(K * a * b / 2, rel=1e-6)
    assert model.rectified_current(h, [a, -b]) == pytest.approx(-K * a * b / 2, rel=1e-6)
    assert model.rectified_current(h, [a, 1j * b]) == pytest.approx(0, abs=1e-15)


def test_hessian_needs_every_point():
    currents = stencil_currents(square_law, [0.6, 0.2], 2e-3)
    del currents[(1, -1)]
    with pytest.raises(model.ModelError):
        model.hessian(currents, 2e-3)


def test_rectified_current_shape_mismatch_fails():
    with pytest.raises(model.ModelError):
        model.rectified_current(np.zeros((2, 2)), [0.01])


def test_device_injections_signs_and_reference():
    # a square-law device between g and s (reference last): drain draws the mean, source returns it
    h_d = model.hessian(stencil_currents(lambda vg: square_law(vg), [0.6], 2e-3), 2e-3)
    device = {"name": "m1", "nodes": ["g", "s"], "hessians": [np.zeros((1, 1)), -h_d]}
    # the terminal current of s is -I: the mean drawn from s falls, so s receives K a^2 / 2
    a = 0.04
    phasors = {"g": a + 0.01j, "s": 0.01j}
    inj = model.device_injections([device], lambda n: phasors[n])
    assert inj["g"] == 0
    assert inj["s"] == pytest.approx(K * a ** 2 / 2, rel=1e-6)


def test_dc_shift_sums_signed_transfers():
    transfer = {"a": 1e6, "b": -2e6}
    assert model.dc_shift(transfer, {"a": 1e-12, "b": 1e-12}) == pytest.approx(-1e-6)
    assert model.dc_shift(transfer, {"b": 1e-12, "a": 3e-12}) == pytest.approx(1e-6)
    with pytest.raises(model.ModelError):
        model.dc_shift(transfer, {"c": 1e-12})


def single_pole(f, a0=1e5, fp=10.0):
    return a0 / (1 + 1j * np.asarray(f) / fp)


def test_closed_loop_single_pole_band():
    # A = A0 / (1 + j f / fp): the loop closes at fp A0 beta; the pseudo-resistor pole at 1/(2 pi r Cf)
    f = np.logspace(-2, 7, 901)
    cin, cf, cp, r = 100e-12, 1e-12, 0.0, 1e12
    h = model.closed_loop(f, single_pole(f), cin, cf, cp, r)
    beta = cf / (cin + cf)
    f_low, f_high = model.band_edges(f, h)
    assert f_high == pytest.approx(10.0 * 1e5 * beta, rel=0.02)
    assert f_low == pytest.approx(1 / (2 * math.pi * r * cf), rel=0.02)
    # at 100 Hz: loop gain 1e4 / 101, pseudo-resistor pole far below
    a100 = 1e5 / (1 + 10j)
    s100 = 2j * math.pi * 100 * r * cf
    expected = 100 / abs(1 + 101 / a100) * abs(s100 / (1 + s100))
    assert model.gain_at(f, h, 100.0) == pytest.approx(20 * math.log10(expected), abs=0.001)
    assert model.gain_at(f, h, 100.0) == pytest.approx(40.0, abs=0.1)
    # inverting
    assert np.real(h[np.argmin(abs(f - 100))]) < 0


def test_feedback_factor_counts_the_input_capacitance():
    assert model.feedback_factor(100e-12, 1e-12, 9e-12) == pytest.approx(1 / 110)


def test_band_edge_beyond_the_sweep_fails():
    f = np.logspace(1, 3, 50)
    with pytest.raises(model.ModelError):
        model.band_edges(f, np.ones_like(f))


def test_integrated_rms_of_white_density():
    f = np.logspace(0, 3, 61)
    psd = np.full_like(f, 1e-16)
    assert model.integrated_rms(f, psd, 1.0, 1e3) == pytest.approx(math.sqrt(1e-16 * 999), rel=1e-3)


def test_integrated_rms_needs_the_whole_band():
    f = np.logspace(1, 3, 61)
    with pytest.raises(model.ModelError):
        model.integrated_rms(f, np.ones_like(f), 1.0, 1e3)


def test_noise_terms():
    f = np.array([10.0, 1e3])
    # OTA alone: raised by (Cin + Cf + Cp) / Cin
    ota = model.input_noise_psd(f, [1e-16, 1e-16], 100e-12, 1e-12, 9e-12, 0.0, 0.0, 0.0, 27)
    assert ota == pytest.approx(1e-16 * 1.1 ** 2)
    # shot noise alone: 2 q I / (w Cin)^2, falling as 1/f^2
    shot = model.input_noise_psd(f, [0, 0], 100e-12, 1e-12, 0.0, 1e-11, 0.0, 0.0, 27)
    assert shot[0] == pytest.approx(2 * model.Q * 1e-11 / (2 * math.pi * 10 * 100e-12) ** 2)
    assert shot[0] / shot[1] == pytest.approx(1e4)
    # two leads' thermal noise below the lead's corner
    lead = model.input_noise_psd(f, [0, 0], 100e-12, 1e-12, 0.0, 0.0, 51e3, 1e-15, 27)
    assert lead[0] == pytest.approx(2 * 4 * model.K_B * 300.15 * 51e3, rel=1e-6)


def write_params(tmp_path, params):
    path = tmp_path / "model_params.json"
    path.write_text(json.dumps(params))
    return path


def good_params():
    f = list(np.logspace(-1, 6, 141))
    a = single_pole(f)
    h_sq = [[2 * K]]
    return {
        "corner": "tt", "freq_hz": f, "ota_gain_re": list(a.real), "ota_gain_im": list(a.imag),
        "ota_noise_v2hz": [1e-16] * len(f), "cin_f": 100e-12, "cf_f": 1e-12, "cp_f": 0.0,
        "r_pr_ohm": 1e12, "i_shot_sum_a": 1e-12, "r_electrode_ohm": 51e3, "c_electrode_f": 47e-9,
        "temp_c": 27.0, "dist_freq_hz": [1e6, 1e8],
        "cases": {"supply": {"g": [0.01, 0.0, 0.02, 0.0], "out": [0.0, 0.0, 0.0, 0.0]}},
        "devices": [{"name": "m1", "model": "sg13_lv_nmos", "nodes": ["out", "g", "0"],
                     "hessians": [[[0, 0], [0, 2 * K]], [[0, 0], [0, 0]], [[0, 0], [0, -2 * K]]]}],
        "transfer_ohm": {"out": 1e4, "g": 0.0},
    }


def test_shift_sweep_known_answer(tmp_path):
    params = model.load_params(write_params(tmp_path, good_params()))
    f, shifts = model.shift_sweep(params, "supply")
    # the drain draws K a^2 / 2 more from out: out falls by that times 10 kOhm
    assert list(f) == [1e6, 1e8]
    assert shifts[0] == pytest.approx(-K * 0.01 ** 2 / 2 * 1e4, rel=1e-9)
    assert shifts[1] == pytest.approx(-K * 0.02 ** 2 / 2 * 1e4, rel=1e-9)


def test_channel_figures_from_params(tmp_path):
    ch = model.channel(model.load_params(write_params(tmp_path, good_params())))
    assert ch["gain_db"] == pytest.approx(40.0, abs=0.1)
    assert ch["f_low_hz"] == pytest.approx(1 / (2 * math.pi), rel=0.03)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(model.ModelError):
        model.load_params(tmp_path / "absent.json")


def test_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "model_params.json"
    path.write_text('{"corner": "tt", "cin_f": 1e-10,')
    with pytest.raises(model.ModelError):
        model.load_params(path)


@pytest.mark.parametrize("key", ["cin_f", "devices", "transfer_ohm"])
def test_parameter_missing_from_file_fails(tmp_path, key):
    params = good_params()
    del params[key]
    with pytest.raises(model.ModelError):
        model.load_params(write_params(tmp_path, params))


def test_parameter_not_a_number_fails(tmp_path):
    params = good_params()
    params["r_pr_ohm"] = "3e10"
    with pytest.raises(model.ModelError):
        model.load_params(write_params(tmp_path, params))


def test_curvature_of_wrong_size_fails(tmp_path):
    params = good_params()
    params["devices"][0]["hessians"][0] = [[0.0]]
    with pytest.raises(model.ModelError):
        model.load_params(write_params(tmp_path, params))


def test_agree_pct_is_signed():
    assert modelbench.agree_pct(0.9e-6, 1.0e-6) == pytest.approx(10.0)
    assert modelbench.agree_pct(1.1e-6, 1.0e-6) == pytest.approx(10.0)
    # opposite signs: far apart, not close
    assert modelbench.agree_pct(-1.0e-6, 1.0e-6) == pytest.approx(200.0)
    with pytest.raises(modelbench.BenchError):
        modelbench.agree_pct(1e-6, 0.0)


def test_resolution_pct_against_the_halved_run():
    assert modelbench.resolution_pct(0.95e-6, 1.0e-6) == pytest.approx(5.0)
    assert modelbench.resolution_pct(1.0e-6, 0.95e-6) == pytest.approx(100 * 0.05 / 0.95)
    with pytest.raises(modelbench.BenchError):
        modelbench.resolution_pct(1e-6, 0.0)


@pytest.mark.parametrize("vlevel, iref_na, live", [
    (0.50, 150, True),      # at its level, current inside the window
    (0.55, 150, False),     # output 50 mV off its input
    (0.45, 150, False),     # the same, the other way
    (0.50, 250, False),     # current above the window
    (0.50, 50, False),      # current below the window
    (0.50, 0, False),       # reference dead
])
def test_the_follower_decks_stop_unless_live_at_the_op(tmp_path, vlevel, iref_na, live):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    deck = ["live case",
            "vout out 0 dc 0.5", f"vlevel level 0 dc {vlevel}",
            f"irs 0 a dc {iref_na}n", "vrefsense a 0 dc 0", "rrs a 0 1g",
            "vlo refsense_lo 0 dc 100", "vhi refsense_hi 0 dc 200",
            ".control", "op"] + modelbench.live_control("case") + ['echo "went on"', ".endc", ".end"]
    (tmp_path / "case.sp").write_text("\n".join(deck) + "\n")
    done = subprocess.run(["ngspice", "-b", "case.sp"], cwd=tmp_path, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True)
    assert (done.returncode == 0) == live
    assert ("went on" in done.stdout) == live
    assert ("case: the follower is dead or out of window" in done.stdout) != live


CASES = Path(__file__).resolve().parent / "cases"
REF = "* reference\n.subckt jujar_ref vbp vbn vdd vss\n.ends jujar_ref\n"


def test_channel_loads_known_answer():
    loads = modelbench.channel_loads((CASES / "loads_channel.spice").read_text(), REF)
    assert loads == ["xprp level level vbp vbn vdd 0 jujar_pr",
                     "xbuf level level vbn vdd 0 jujar_buf",
                     "xsense level vbp vdd vdd sg13_lv_pmos w=1u l=4u ng=1"]


def test_channel_loads_follow_the_reference_port_names():
    # the reference's ports in the other order: pb is then its vbn, nb its vbp
    loads = modelbench.channel_loads((CASES / "loads_channel.spice").read_text(),
                                     (CASES / "loads_ref.spice").read_text())
    assert loads[0] == "xprp level level vbn vbp vdd 0 jujar_pr"
    assert loads[1] == "xbuf level level vbp vdd 0 jujar_buf"


def test_channel_loads_of_the_product_cell():
    root = Path(__file__).resolve().parents[1]
    loads = modelbench.channel_loads((root / "cells" / "jujar_channel.spice").read_text(),
                                     (root / "cells" / "jujar_ref.spice").read_text())
    assert loads == ["xprp level level vbp vbn vdd 0 jujar_pr",
                     "xprm level level vbp vbn vdd 0 jujar_pr",
                     "xbuf level level vbn vdd 0 jujar_buf"]


@pytest.mark.parametrize("case, ref", [
    ("loads_two_refs.spice", REF),          # two references
    ("loads_none.spice", REF),              # nothing but the OTA on the bias
    ("loads_ref.spice", REF),               # no channel cell at all
    ("loads_channel.spice", "* none\n"),    # no reference cell
    ("garbled.txt", REF),                   # not a netlist
])
def test_channel_loads_fail(case, ref):
    with pytest.raises((modelbench.BenchError, phasenet.NetlistError)):
        modelbench.channel_loads((CASES / case).read_text(), ref)


def test_follower_takes_the_given_loads_in_place_of_its_own():
    own = modelbench.follower_text("netlist.spice")
    fixture = modelbench.bias_loads()
    swapped = modelbench.follower_text("netlist.spice", loads=["xload level vbp vdd vdd pmos"])
    assert all(line in own for line in fixture)
    assert "xload level vbp vdd vdd pmos" in swapped
    assert not any(line in swapped for line in fixture if line and not line.startswith("*"))
    assert not any(line.split()[:1] == [".include"] and "bias_loads" in line for line in own)


def test_element_lines_ignore_comments_case_spacing_and_order():
    a = ["* loads", "xA  level level vbp vbn vdd 0 jujar_pr", "", "xb level level vbn vdd 0 jujar_buf"]
    b = ["xb level level vbn vdd 0 JUJAR_BUF", "xa level level vbp  vbn vdd 0 jujar_pr"]
    assert modelbench.element_lines(a) == modelbench.element_lines(b)
    c = ["xb level level vbn vdd 0 jujar_buf", "xa level level vbn vbp vdd 0 jujar_pr"]
    assert modelbench.element_lines(a) != modelbench.element_lines(c)
    assert modelbench.element_lines(a) != modelbench.element_lines(a[:2])


def test_the_fixture_carries_the_channel_loads():
    root = Path(__file__).resolve().parents[1]
    loads = modelbench.channel_loads((root / "cells" / "jujar_channel.spice").read_text(),
                                     (root / "cells" / "jujar_ref.spice").read_text())
    assert modelbench.element_lines(loads) == modelbench.element_lines(modelbench.bias_loads())
