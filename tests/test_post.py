"""Tests of jujar/post.py, the benches' figure scripts, on synthetic run folders with known answers."""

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


def emi_folder(folder, tau=1e-6, shifts=None, end=20e-6, points_per_cycle=24, pin_amp=50e-3, out_amp=50e-6):
    shifts = shifts or {"1meg": 120e-6, "10meg": -40e-6, "100meg": 5e-6, "1g": 300e-6}
    t = np.linspace(0, 40e-6, 4001)
    step = np.where(t >= post.EMI_STEP_AT, 1 - np.exp(-(t - post.EMI_STEP_AT) / tau), 0)
    write(folder / "step.txt", t, 0.5 + 20e-6 * step, 2e-7 * (1 + 0.01 * step))
    for tag, freq in post.EMI_FREQS.items():
        n = int(end * freq * points_per_cycle)
        # uneven grid: the points crowd on one half of the record
        u = np.linspace(0, 1, n) ** 1.3
        t = u * end
        settle = 1 - np.exp(-t / tau)
        quiet = 0.5 + 0 * t
        loud = 0.5 + shifts[tag] * settle + out_amp * np.sin(2 * math.pi * freq * t)
        pin = 1.2 + pin_amp * np.sin(2 * math.pi * freq * t)
        write(folder / f"emi_{tag}_0.txt", t, quiet, 1.2 + 0 * t)
        write(folder / f"emi_{tag}_a.txt", t, loud, pin)


def test_emi_known_shifts_and_psrr(tmp_path, capsys):
    emi_folder(tmp_path)
    status, values, err = figures(capsys, ["post", "emi_supply", str(tmp_path)])
    assert status == 0, err
    assert values["tau_slow_us"] == pytest.approx(1.0, rel=0.02)
    assert values["shift_1meg_uv"] == pytest.approx(120, rel=1e-3)
    assert values["shift_10meg_signed_uv"] == pytest.approx(-40, rel=1e-3)
    assert values["shift_10meg_uv"] == pytest.approx(40, rel=1e-3)
    assert values["shift_1g_uv"] == pytest.approx(300, rel=1e-3)
    assert values["shift_max_uv"] == pytest.approx(300, rel=1e-3)
    assert values["psrr_100meg_db"] == pytest.approx(60, abs=0.05)
    assert values["psrr_min_db"] == pytest.approx(60, abs=0.05)


def test_emi_worst_in_either_order(tmp_path, capsys):
    emi_folder(tmp_path, shifts={"1meg": 300e-6, "10meg": -40e-6, "100meg": 5e-6, "1g": 120e-6})
    status, values, err = figures(capsys, ["post", "emi_supply", str(tmp_path)])
    assert status == 0, err
    assert values["shift_max_uv"] == pytest.approx(300, rel=1e-3)


def test_emi_window_before_settling_fails(tmp_path, capsys):
    # tau = 2.5 us: 7 tau = 17.5 us does not fit before the windows of a 20 us record
    emi_folder(tmp_path, tau=2.5e-6)
    status, values, err = figures(capsys, ["post", "emi_supply", str(tmp_path)])
    assert status == 1
    assert "before" in err


def test_emi_missing_run_fails(tmp_path, capsys):
    emi_folder(tmp_path)
    (tmp_path / "emi_1g_0.txt").unlink()
    status, values, err = figures(capsys, ["post", "emi_supply", str(tmp_path)])
    assert status == 1
    assert "no such file" in err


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
    # voltage injection vi = 1 between the returned side (OTA output) and the forward side
    v_fwd = 1 / (1 + a + zs / zl)
    v_ret = v_fwd - 1
    # current injection of 1 A into the joined node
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
