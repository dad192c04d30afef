"""EMI figure script tests."""

import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from jujar import emi

CASES = Path(__file__).parent / "cases"

SHIFTS = {"1meg": 120e-6, "10meg": -40e-6, "100meg": 5e-6, "1g": 300e-6}
# peak first harmonic of out
OUT_AMPS = {"1meg": 50e-6, "10meg": 5e-6, "100meg": 0.5e-6, "1g": 50e-9}   # 60, 80, 100, 120 dB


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


def emi_folder(folder, tau_out=1e-6, tau_iref=0.5e-6, shifts=None, out_amps=None, end=20e-6,
               record_from=6e-6, creep=0.0, points_per_cycle=24, pin_amp=50e-3,
               live=(0.5003, 201.4, 130, 272, 0.5), iref_end=2e-7):
    """A run folder as the decks write it: live.txt, step.txt (decays of tau_out and tau_iref
    after the step), and each frequency's quiet and disturbed records from record_from to end.
    The disturbed output settles to its shift with the slower step decay, and creeps on at
    `creep` (V/s), a shift that has not settled."""
    shifts = shifts or SHIFTS
    out_amps = out_amps or OUT_AMPS
    settle_tau = max(tau_out, tau_iref)
    np.savetxt(folder / "live.txt", np.array(live), fmt="%.10g")
    t = np.linspace(0, 40e-6, 4001)
    after = t >= emi.EMI_STEP_AT
    decay_out = np.where(after, np.exp(-(t - emi.EMI_STEP_AT) / tau_out), 1)
    decay_iref = np.where(after, np.exp(-(t - emi.EMI_STEP_AT) / tau_iref), 1)
    # step: out 20 uV, current 1 %
    write(folder / "step.txt", t, 0.5 + 20e-6 * (1 - decay_out),
          iref_end * (1 - 0.01 * decay_iref))
    for tag, freq in emi.EMI_FREQS.items():
        n = int((end - record_from) * freq * points_per_cycle)
        # uneven grid
        t = record_from + np.linspace(0, 1, n) ** 1.3 * (end - record_from)
        settle = 1 - np.exp(-t / settle_tau)
        quiet = 0.5 + 0 * t
        loud = (0.5 + shifts[tag] * settle + creep * t
                + out_amps[tag] * np.sin(2 * math.pi * freq * t))
        pin = 1.2 + pin_amp * np.sin(2 * math.pi * freq * t)
        write(folder / f"emi_{tag}_0.txt", t, quiet, 1.2 + 0 * t)
        write(folder / f"emi_{tag}_a.txt", t, loud, pin)


def test_emi_known_shifts_and_psrr(tmp_path, capsys):
    emi_folder(tmp_path)
    status, values, err = figures(capsys, ["post", "supply", str(tmp_path)])
    assert status == 0, err
    assert values["tau_out_us"] == pytest.approx(1.0, rel=0.02)
    assert values["tau_iref_us"] == pytest.approx(0.5, rel=0.02)
    assert values["tau_slow_us"] == pytest.approx(1.0, rel=0.02)
    assert values["shift_1meg_uv"] == pytest.approx(120, rel=1e-3)
    assert values["shift_1meg_signed_uv"] == pytest.approx(120, rel=1e-3)
    assert values["shift_10meg_signed_uv"] == pytest.approx(-40, rel=1e-3)
    assert values["shift_10meg_uv"] == pytest.approx(40, rel=1e-3)
    assert values["shift_100meg_uv"] == pytest.approx(5, rel=1e-3)
    assert values["shift_1g_uv"] == pytest.approx(300, rel=1e-3)
    assert values["shift_max_uv"] == pytest.approx(300, rel=1e-3)
    for tag in emi.EMI_FREQS:
        assert values[f"drift_{tag}_uv"] < 0.5
    assert values["psrr_1meg_db"] == pytest.approx(60, abs=0.05)
    assert values["psrr_10meg_db"] == pytest.approx(80, abs=0.05)
    assert values["psrr_100meg_db"] == pytest.approx(100, abs=0.05)
    assert values["psrr_1g_db"] == pytest.approx(120, abs=0.2)
    assert values["psrr_min_db"] == pytest.approx(60, abs=0.05)
    assert values["live_vout_v"] == pytest.approx(0.5003)
    assert values["live_iref_na"] == pytest.approx(201.4)


def test_emi_worst_in_either_order(tmp_path, capsys):
    # worst at the other end
    emi_folder(tmp_path, shifts={"1meg": -300e-6, "10meg": -40e-6, "100meg": 5e-6, "1g": 120e-6},
               out_amps={"1meg": 50e-9, "10meg": 0.5e-6, "100meg": 5e-6, "1g": 50e-6})
    status, values, err = figures(capsys, ["post", "supply", str(tmp_path)])
    assert status == 0, err
    assert values["shift_1meg_signed_uv"] == pytest.approx(-300, rel=1e-3)
    assert values["shift_max_uv"] == pytest.approx(300, rel=1e-3)
    assert values["psrr_1meg_db"] == pytest.approx(120, abs=0.2)
    assert values["psrr_min_db"] == pytest.approx(60, abs=0.05)


def test_emi_tau_slow_is_the_slower_decay(tmp_path, capsys):
    # current decays slower than out
    emi_folder(tmp_path, tau_out=0.4e-6, tau_iref=1.0e-6)
    status, values, err = figures(capsys, ["post", "supply", str(tmp_path)])
    assert status == 0, err
    assert values["tau_out_us"] == pytest.approx(0.4, rel=0.02)
    assert values["tau_iref_us"] == pytest.approx(1.0, rel=0.02)
    assert values["tau_slow_us"] == pytest.approx(1.0, rel=0.02)


def test_emi_input_case(tmp_path, capsys):
    emi_folder(tmp_path)
    status, values, err = figures(capsys, ["post", "input", str(tmp_path)])
    assert status == 0, err
    assert values["shift_10meg_signed_uv"] == pytest.approx(-40, rel=1e-3)
    assert values["shift_max_uv"] == pytest.approx(300, rel=1e-3)
    assert not any(name.startswith("psrr") for name in values)


def test_emi_window_before_settling_fails(tmp_path, capsys):
    # 7 tau does not fit
    emi_folder(tmp_path, tau_out=2.5e-6)
    status, values, err = figures(capsys, ["post", "supply", str(tmp_path)])
    assert status == 1
    assert "before" in err
    assert "shift_max_uv" not in values


def test_emi_shift_still_moving_fails(tmp_path, capsys):
    # shift creeps 10 uV per us
    emi_folder(tmp_path, creep=10.0)
    status, values, err = figures(capsys, ["post", "supply", str(tmp_path)])
    assert status == 1
    assert "not settled" in err
    assert "shift_max_uv" not in values


def test_emi_dead_output_fails(tmp_path, capsys):
    emi_folder(tmp_path, live=(0.47, 201.4, 130, 272, 0.5))
    status, values, err = figures(capsys, ["post", "supply", str(tmp_path)])
    assert status == 1
    assert "dead" in err
    assert not any(name.startswith("shift") for name in values)


def test_emi_dead_reference_fails(tmp_path, capsys):
    # reference dies after the op
    emi_folder(tmp_path, iref_end=20e-12)
    status, values, err = figures(capsys, ["post", "supply", str(tmp_path)])
    assert status == 1
    assert "dead" in err
    assert not any(name.startswith("shift") for name in values)


@pytest.mark.parametrize("name", ["emi_1g_0.txt", "step.txt", "live.txt"])
def test_emi_missing_file_fails(tmp_path, capsys, name):
    emi_folder(tmp_path)
    (tmp_path / name).unlink()
    status, values, err = figures(capsys, ["post", "supply", str(tmp_path)])
    assert status == 1
    assert "no such file" in err
    assert "shift_max_uv" not in values


def test_emi_garbled_file_fails(tmp_path, capsys):
    emi_folder(tmp_path)
    shutil.copy(CASES / "garbled.txt", tmp_path / "emi_100meg_a.txt")
    status, values, err = figures(capsys, ["post", "supply", str(tmp_path)])
    assert status == 1
    assert "emi_100meg_a.txt" in err
    assert "shift_max_uv" not in values


def test_emi_unknown_case_fails(tmp_path, capsys):
    emi_folder(tmp_path)
    assert emi.main(["post", "ground", str(tmp_path)]) == 2
