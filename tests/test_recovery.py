"""Recovery figure tests."""

import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from jujar import recovery

CASES = Path(__file__).parent / "cases"
VREF = 0.6
FINAL = 15e-3
T_EVENT = 3.0
EDGE = 10e-6
TAU = 2.0


def grid(span, points=20000):
    """Uneven time points: dense after the event, sparse later."""
    before = np.linspace(0, T_EVENT, 50)
    after = T_EVENT + EDGE + np.geomspace(1e-6, span, points)
    return np.concatenate((before, [T_EVENT + EDGE], after))


def write_record(folder, t, y, stim, op=FINAL):
    """record.txt as the deck writes it: t, out, vref, inp, inm, vdd, stimulus; op.txt."""
    (folder / "op.txt").write_text(f"{op:.9e}\n")
    n = len(t)
    table = np.column_stack((t, VREF + y, np.full(n, VREF), np.full(n, 0.63), np.full(n, 0.63),
                             np.full(n, 1.2), stim))
    np.savetxt(folder / "record.txt", table, fmt="%.15e")


def step_stim(t, size):
    return size * np.clip((t - T_EVENT) / EDGE, 0, 1)


def exp_record(folder, amp, tau=TAU, span=12 * TAU, stim_size=0.3, extra=None, op=FINAL):
    t = grid(span)
    y = FINAL + np.where(t > T_EVENT, amp * np.exp(-np.clip(t - T_EVENT - EDGE, 0, None) / tau), 0)
    if extra is not None:
        y = y + extra(t)
    write_record(folder, t, y, step_stim(t, stim_size), op)


def figures(capsys, folder):
    status = recovery.main(["recovery", str(folder)])
    out = capsys.readouterr()
    values = {}
    for line in out.out.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return status, values, out.err


@pytest.mark.parametrize("amp", [0.3, -0.3])
def test_exponential_both_signs(tmp_path, capsys, amp):
    exp_record(tmp_path, amp, stim_size=math.copysign(0.3, amp))
    status, values, err = figures(capsys, tmp_path)
    assert status == 0, err
    assert values["t_event_s"] == pytest.approx(T_EVENT, abs=1e-9)
    assert values["final_mv"] == pytest.approx(15.0, abs=0.01)
    assert values["peak_mv"] == pytest.approx(1e3 * amp, rel=1e-3)
    # tau ln(A / band) after the edge
    assert values["settle_10mv_s"] == pytest.approx(EDGE + TAU * math.log(0.3 / 10e-3), rel=1e-3)
    assert values["settle_1mv_s"] == pytest.approx(EDGE + TAU * math.log(0.3 / 1e-3), rel=1e-3)


def test_power_up_event(tmp_path, capsys):
    t = grid(12 * TAU)
    y = FINAL + np.where(t > T_EVENT, -0.05 * np.exp(-np.clip(t - T_EVENT, 0, None) / TAU), -FINAL)
    write_record(tmp_path, t, y, 1.2 * np.clip((t - T_EVENT) / EDGE, 0, 1))
    status, values, err = figures(capsys, tmp_path)
    assert status == 0, err
    assert values["t_event_s"] == pytest.approx(T_EVENT, abs=1e-9)
    assert values["settle_10mv_s"] == pytest.approx(TAU * math.log(5), rel=1e-3)
    assert values["settle_1mv_s"] == pytest.approx(TAU * math.log(50), rel=1e-3)


def test_leaves_band_late(tmp_path, capsys):
    def bump(t):
        # triangle of 30 mV from 15 s to 16 s after the event
        return np.clip(30e-3 * (1 - np.abs(t - T_EVENT - 15.5) / 0.5), 0, None)
    exp_record(tmp_path, 0.3, extra=bump)
    status, values, err = figures(capsys, tmp_path)
    assert status == 0, err
    # back inside where the triangle and the tail (0.1 mV) fall through the band
    assert values["settle_10mv_s"] == pytest.approx(15.5 + 0.5 * (1 - 9.89e-3 / 30e-3), abs=5e-3)
    assert values["settle_1mv_s"] == pytest.approx(15.5 + 0.5 * (1 - 0.9e-3 / 30e-3), abs=5e-3)


def test_not_settled_fails(tmp_path, capsys):
    # a record of 4 tau: the late windows still fall
    exp_record(tmp_path, 0.3, tau=6.0, span=24.0)
    status, values, err = figures(capsys, tmp_path)
    assert status == 1
    assert "settle_10mv_s" not in values
    assert "not settled" in err


def test_scatter_leaves_only_the_wide_band(tmp_path, capsys):
    def jitter(t):
        return 0.6e-3 * np.where(np.arange(len(t)) % 2 == 0, 1.0, -1.0) * (t > T_EVENT + 5)
    exp_record(tmp_path, 0.3, extra=jitter)
    status, values, err = figures(capsys, tmp_path)
    assert status == 1
    assert values["settle_10mv_s"] == pytest.approx(TAU * math.log(0.3 / 9.4e-3), rel=5e-3)
    assert "settle_1mv_s" not in values
    assert "settle_1mv_s not measured: below the record's resolution" in err


def test_final_apart_from_op_leaves_only_the_wide_band(tmp_path, capsys):
    exp_record(tmp_path, 0.3, op=FINAL + 0.4e-3)
    status, values, err = figures(capsys, tmp_path)
    assert status == 1
    assert values["op_offset_mv"] == pytest.approx(-0.4, abs=0.01)
    assert values["settle_10mv_s"] == pytest.approx(EDGE + TAU * math.log(0.3 / 10e-3), rel=1e-3)
    assert "settle_1mv_s" not in values
    assert "below the record's resolution" in err and "0.397 mV from the op's output" in err


@pytest.mark.parametrize("offset", [0.5, -0.5])
def test_other_state_fails(tmp_path, capsys, offset):
    # settled quickly, but half a volt from the op's output
    exp_record(tmp_path, 0.3, tau=0.01, op=FINAL + offset)
    status, values, err = figures(capsys, tmp_path)
    assert status == 1
    assert "settle_10mv_s" not in values
    assert "did not return" in err


def test_late_excursion_fails(tmp_path, capsys):
    def bump(t):
        # 20 mV inside the last window
        return 20e-3 * (np.abs(t - T_EVENT - 23.0) < 0.1)
    exp_record(tmp_path, 0.3, extra=bump)
    status, values, err = figures(capsys, tmp_path)
    assert status == 1
    assert "settle_10mv_s" not in values


def test_no_event_fails(tmp_path, capsys):
    exp_record(tmp_path, 0.3, stim_size=0.0)
    status, values, err = figures(capsys, tmp_path)
    assert status == 1
    assert "no event" in err


def test_missing_file_fails(tmp_path, capsys):
    status, values, err = figures(capsys, tmp_path)
    assert status == 1
    assert "no such file" in err
    assert not values


@pytest.mark.parametrize("text", [None, "", "0.015 0.016\n", "nan\n", "fifteen\n"])
def test_missing_or_garbled_op_fails(tmp_path, capsys, text):
    exp_record(tmp_path, 0.3)
    if text is None:
        (tmp_path / "op.txt").unlink()
    else:
        (tmp_path / "op.txt").write_text(text)
    status, values, err = figures(capsys, tmp_path)
    assert status == 1
    assert "op.txt" in err
    assert not values


@pytest.mark.parametrize("case", ["garbled.txt", "empty.txt", "recovery_ragged.txt", "three_columns.txt"])
def test_garbled_file_fails(tmp_path, capsys, case):
    shutil.copy(CASES / case, tmp_path / "record.txt")
    (tmp_path / "op.txt").write_text("0.015\n")
    status, values, err = figures(capsys, tmp_path)
    assert status == 1
    assert "cannot measure" in err
    assert not values
