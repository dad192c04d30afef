"""Tests of jujar/emi.py, the EMI benches' figure script, on synthetic run folders with known
answers (uneven time grids, a shift that settles, both orders of unequal shifts, missing files)."""

import math

import numpy as np
import pytest

from jujar import emi


def write(path, *columns):
    np.savetxt(path, np.column_stack(columns), fmt="%.15e")


def figures(capsys, argv):
    status = emi.main(argv)
    out = capsys.readouterr()
    values = {}
    for line in out.out.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return status, values, out.err


def emi_folder(folder, tau=1e-6, shifts=None, end=20e-6, points_per_cycle=24, pin_amp=50e-3, out_amp=50e-6):
    shifts = shifts or {"1meg": 120e-6, "10meg": -40e-6, "100meg": 5e-6, "1g": 300e-6}
    t = np.linspace(0, 40e-6, 4001)
    step = np.where(t >= emi.EMI_STEP_AT, 1 - np.exp(-(t - emi.EMI_STEP_AT) / tau), 0)
    write(folder / "step.txt", t, 0.5 + 20e-6 * step, 2e-7 * (1 + 0.01 * step))
    for tag, freq in emi.EMI_FREQS.items():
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
    status, values, err = figures(capsys, ["post", "supply", str(tmp_path)])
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
    status, values, err = figures(capsys, ["post", "supply", str(tmp_path)])
    assert status == 0, err
    assert values["shift_max_uv"] == pytest.approx(300, rel=1e-3)


def test_emi_window_before_settling_fails(tmp_path, capsys):
    # tau = 2.5 us: 7 tau = 17.5 us does not fit before the windows of a 20 us record
    emi_folder(tmp_path, tau=2.5e-6)
    status, values, err = figures(capsys, ["post", "supply", str(tmp_path)])
    assert status == 1
    assert "before" in err


def test_emi_missing_run_fails(tmp_path, capsys):
    emi_folder(tmp_path)
    (tmp_path / "emi_1g_0.txt").unlink()
    status, values, err = figures(capsys, ["post", "supply", str(tmp_path)])
    assert status == 1
    assert "no such file" in err
