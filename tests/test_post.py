"""Bench figure script tests."""

import math

import numpy as np
import pytest

from jujar import post


def write(path, *columns):
    np.savetxt(path, np.column_stack(columns), fmt="%.15e")


def figures(capsys, argv):
    status = post.main(argv)
    out = capsys.readouterr()
    values = {}
    for line in out.out.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return status, values, out.err


def test_channel_gain(tmp_path, capsys):
    t = np.sort(np.concatenate((np.linspace(0, 0.2, 4001), np.linspace(0.1, 0.11, 500))))
    vin = 1e-3 * np.sin(2 * math.pi * 40 * t)
    out = 0.6 + 0.1 * np.sin(2 * math.pi * 40 * t - 0.2) + 1e-3 * t
    write(tmp_path / "tran.txt", t, out, vin)
    status, values, err = figures(capsys, ["post", "channel", str(tmp_path)])
    assert status == 0, err
    assert values["gain_db"] == pytest.approx(40.0, abs=0.01)


def test_channel_short_record_fails(tmp_path, capsys):
    t = np.linspace(0, 0.15, 3001)
    write(tmp_path / "tran.txt", t, 0 * t, np.sin(2 * math.pi * 40 * t))
    status, values, err = figures(capsys, ["post", "channel", str(tmp_path)])
    assert status == 1
    assert "outside the record" in err


def test_ac_band(tmp_path, capsys):
    f = np.logspace(-3, 6, 181)
    s = 1j * f
    h = -100 * (s / 0.8) / (1 + s / 0.8) / (1 + s / 4000)
    write(tmp_path / "ac.txt", f, h.real, h.imag)
    status, values, err = figures(capsys, ["post", "ac", str(tmp_path)])
    assert status == 0, err
    assert values["gain_db"] == pytest.approx(40.0, abs=0.01)
    assert values["f_low_hz"] == pytest.approx(0.8, rel=0.01)
    assert values["f_high_hz"] == pytest.approx(4000, rel=0.01)


def test_loop_two_injections(tmp_path, capsys):
    f = np.logspace(0, 8, 161)
    s = 2j * math.pi * f
    a = 1e4 / (1 + s / (2 * math.pi * 30))
    zs, zl = 1e6, 1 / (s * 2e-12)
    # 1 V injected at the break
    v_fwd = 1 / (1 + a + zs / zl)
    v_ret = v_fwd - 1
    # 1 A injected at the node
    v_node = zl * zs / (zs + zl * (1 + a))
    i_ret = (-a * v_node - v_node) / zs
    i_fwd = i_ret + 1
    write(tmp_path / "loop_v.txt", f, v_ret.real, v_ret.imag, v_fwd.real, v_fwd.imag)
    write(tmp_path / "loop_i.txt", f, i_ret.real, i_ret.imag, i_fwd.real, i_fwd.imag)
    status, values, err = figures(capsys, ["post", "loop", str(tmp_path)])
    assert status == 0, err
    truth = a * zl / (zs + zl)
    ugf = f[np.argmin(np.abs(np.abs(truth) - 1))]
    assert values["ugf_hz"] == pytest.approx(ugf, rel=0.06)
    pm = 180 + math.degrees(np.angle(truth[np.argmin(np.abs(np.abs(truth) - 1))]))
    assert values["pm_deg"] == pytest.approx(pm, abs=1.5)


def test_unknown_bench_fails(capsys):
    assert post.main(["post", "nothing"]) == 2
