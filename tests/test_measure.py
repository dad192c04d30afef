"""Waveform measurement tests."""

import math
from pathlib import Path

import numpy as np
import pytest

from jujar import measure as m

CASES = Path(__file__).parent / "cases"


def crowded_grid(freq, cycles, start=0.0):
    """Time points crowded 5:1 on the first half of every cycle, sparse on the second."""
    period = 1 / freq
    points = []
    for k in range(cycles):
        t0 = start + k * period
        points += list(t0 + np.linspace(0, period / 2, 201, endpoint=False))
        points += list(t0 + np.linspace(period / 2, period, 40, endpoint=False))
    points.append(start + cycles * period)
    return np.array(points)


# ---- reading files ----

def test_read_columns_known_file():
    table = m.read_columns(CASES / "three_columns.txt", ncols=3)
    assert table.shape == (4, 3)
    assert table[2, 0] == pytest.approx(3e-6)
    assert table[1, 1] == pytest.approx(0.55)


def test_read_missing_file_fails():
    with pytest.raises(m.MeasureError, match="no such file"):
        m.read_columns(CASES / "not_there.txt")


def test_read_garbled_file_fails():
    with pytest.raises(m.MeasureError, match="not a line of numbers"):
        m.read_columns(CASES / "garbled.txt")


def test_read_ragged_file_fails():
    with pytest.raises(m.MeasureError, match="columns"):
        m.read_columns(CASES / "ragged.txt")


def test_read_empty_file_fails():
    with pytest.raises(m.MeasureError, match="fewer than two rows"):
        m.read_columns(CASES / "empty.txt")


def test_read_wrong_column_count_fails():
    with pytest.raises(m.MeasureError, match="expected 2"):
        m.read_columns(CASES / "three_columns.txt", ncols=2)


# ---- means over whole cycles ----

def test_cycle_mean_of_offset_sine_on_crowded_grid():
    # plain sample mean is off
    f, amp, dc = 1e6, 10e-3, 0.5
    t = crowded_grid(f, 5)
    y = dc + amp * np.sin(2 * math.pi * f * t)
    assert abs(np.mean(y) - dc) > 3e-3
    assert m.cycle_mean(t, y, f, 1e-6, 3) == pytest.approx(dc, abs=2e-6)


def test_cycle_mean_sees_a_small_shift_with_its_sign():
    f = 1e6
    t = crowded_grid(f, 4)
    base = 0.5 + 50e-3 * np.sin(2 * math.pi * f * t)
    up = m.cycle_mean(t, base + 20e-6, f, 1e-6, 2) - m.cycle_mean(t, base, f, 1e-6, 2)
    down = m.cycle_mean(t, base - 20e-6, f, 1e-6, 2) - m.cycle_mean(t, base, f, 1e-6, 2)
    assert up == pytest.approx(20e-6, rel=1e-6)
    assert down == pytest.approx(-20e-6, rel=1e-6)


def test_cycle_mean_window_edges_are_interpolated():
    # ramp mean: its mid-window value
    t = np.array([0.0, 0.13, 0.5, 0.51, 2.0])
    y = 3.0 * t
    assert m.mean(t, y, 0.2, 1.2) == pytest.approx(3.0 * 0.7, rel=1e-12)
    assert m.mean(t, y, 1.2, 1.6) == pytest.approx(3.0 * 1.4, rel=1e-12)


def test_window_outside_record_fails():
    t = np.linspace(0, 1e-6, 11)
    y = np.zeros_like(t)
    with pytest.raises(m.MeasureError, match="outside the record"):
        m.cycle_mean(t, y, 1e6, 0.5e-6, 1)


def test_window_needs_whole_cycles():
    t = np.linspace(0, 1e-6, 11)
    with pytest.raises(m.MeasureError):
        m.cycle_mean(t, t, 1e6, 0.0, 0.5)


def test_non_finite_waveform_fails():
    t = np.linspace(0, 1, 5)
    y = np.array([0, 1, np.nan, 1, 0])
    with pytest.raises(m.MeasureError, match="not finite"):
        m.mean(t, y, 0, 1)


# ---- first harmonic ----

def test_first_harmonic_amplitude_and_phase_on_crowded_grid():
    f, amp = 40.0, 0.1
    t = crowded_grid(f, 4)
    y = 0.6 + amp * np.cos(2 * math.pi * f * t + 0.3) + 0.02 * np.cos(2 * 2 * math.pi * f * t)
    c = m.harmonic(t, y, f, 1 / f, 3)
    assert abs(c) == pytest.approx(amp, rel=1e-3)
    assert math.atan2(c.imag, c.real) == pytest.approx(0.3, abs=1e-3)
    assert m.first_harmonic(t, y, f, 1 / f, 3) == pytest.approx(amp, rel=1e-3)


def test_first_harmonic_sign_of_phase():
    f = 1e6
    t = np.linspace(0, 3e-6, 3001)
    lead = m.harmonic(t, np.sin(2 * math.pi * f * t), f, 0, 3)
    # sin = cos(wt - pi/2): the phase is -90 degrees, not +90
    assert math.degrees(math.atan2(lead.imag, lead.real)) == pytest.approx(-90, abs=0.1)


def test_second_harmonic_does_not_leak_into_first():
    f = 1e3
    t = crowded_grid(f, 3)
    y = 0.5 * np.cos(2 * 2 * math.pi * f * t)
    assert m.first_harmonic(t, y, f, 0, 3) < 1e-3 * 0.5


# ---- settling ----

def test_settle_time_of_exponential():
    tau = 2e-6
    t = np.concatenate((np.linspace(0, 1e-6, 7), np.linspace(1.1e-6, 60e-6, 900)))
    y = 200e-9 * (1 - np.exp(-t / tau))
    # within 2 % after tau ln(50) = 7.82 us
    assert m.settle_time(t, y, 200e-9, 0.02) == pytest.approx(tau * math.log(50), rel=2e-3)
    assert m.settle_time(t, y, 200e-9, 0.02, t_from=1e-6) == pytest.approx(tau * math.log(50) - 1e-6, rel=3e-3)


def test_settle_time_from_above():
    tau = 1e-6
    t = np.linspace(0, 20e-6, 2001)
    y = 1.0 + np.exp(-t / tau)          # falls onto 1 from above
    assert m.settle_time(t, y, 1.0, 0.02) == pytest.approx(tau * math.log(50), rel=2e-3)


def test_never_settled_fails():
    t = np.linspace(0, 10e-6, 101)
    y = 1e-12 * np.ones_like(t)           # dead reference leakage
    with pytest.raises(m.MeasureError, match="never settled"):
        m.settle_time(t, y, 200e-9, 0.02)


# ---- loop gain ----

def two_pole_loop(f, a0=1e4, p1=100.0, p2=1e6):
    s = 1j * f
    return a0 / ((1 + s / p1) * (1 + s / p2))


def test_loop_margins_of_two_pole_loop():
    f = np.logspace(0, 8, 801)
    ugf, pm = m.loop_margins(f, two_pole_loop(f))
    # |L| = 1 by iteration
    u = 1e4 * 100
    for _ in range(50):
        u = 1e4 / math.sqrt((1 / 100 ** 2) * (1 + (u / 1e6) ** 2)) if u > 0 else u
    expected_pm = 180 - math.degrees(math.atan(u / 100) + math.atan(u / 1e6))
    assert ugf == pytest.approx(u, rel=2e-3)
    assert pm == pytest.approx(expected_pm, abs=0.2)
    assert 45 < pm < 60


def test_loop_margins_sign_matters():
    f = np.logspace(0, 8, 801)
    # positive feedback reads 180 deg away
    ugf, pm = m.loop_margins(f, -two_pole_loop(f))
    assert pm < -100 or pm > 200


def test_loop_margins_no_crossing_fails():
    f = np.logspace(0, 3, 31)
    with pytest.raises(m.MeasureError, match="never falls"):
        m.loop_margins(f, two_pole_loop(f))
    with pytest.raises(m.MeasureError, match="below 1"):
        m.loop_margins(f, 0.1 * np.ones_like(f))


# ---- band corners ----

def test_band_corners_of_band_pass():
    f = np.logspace(-2, 6, 1601)
    s = 1j * f
    h = 100 * (s / 1.5) / (1 + s / 1.5) / (1 + s / 3000.0)
    lo, hi = m.band_corners(f, 20 * np.log10(np.abs(h)), 100.0)
    assert lo == pytest.approx(1.5, rel=5e-3)
    assert hi == pytest.approx(3000.0, rel=5e-3)


def test_band_corners_missing_corner_fails():
    f = np.logspace(1, 3, 101)
    with pytest.raises(m.MeasureError, match="lower"):
        m.band_corners(f, np.zeros_like(f) + 40, 100.0)


# ---- worst picks, both orders ----

def test_largest_both_orders():
    assert m.largest({"1meg": 12.0, "1g": 480.0}) == ("1g", 480.0)
    assert m.largest({"1g": 480.0, "1meg": 12.0}) == ("1g", 480.0)
    with pytest.raises(m.MeasureError):
        m.largest({})


def test_smallest_both_orders():
    assert m.smallest({"10meg": 52.0, "100meg": 38.5}) == ("100meg", 38.5)
    assert m.smallest({"100meg": 38.5, "10meg": 52.0}) == ("100meg", 38.5)
    with pytest.raises(m.MeasureError):
        m.smallest({})


# ---- loop gain from two injections ----

def loaded_loop(f, a0=1e4, p1=100.0, zs=1e5, cl=1e-11):
    """A forward path with EMF -a v_B and source impedance zs, a capacitive load at the break."""
    s = 2j * math.pi * f
    a = a0 / (1 + s / (2 * math.pi * p1))
    zl = 1 / (s * cl)
    # voltage injection: T_v = -v_A/v_B = a + zs/zl; current injection: T_i = (a + 1) zl/zs
    t_v = a + zs / zl
    t_i = (a + 1) * zl / zs
    truth = a * zl / (zs + zl)
    return t_v, t_i, truth


def test_double_injection_recovers_loaded_loop():
    f = np.logspace(0, 9, 91)
    t_v, t_i, truth = loaded_loop(f)
    assert np.allclose(m.double_injection(t_v, t_i), truth, rtol=1e-9)
    # either injection alone is wrong where the load matters
    assert not np.allclose(t_v, truth, rtol=0.1)
    assert not np.allclose(t_i, truth, rtol=0.1)


def test_double_injection_swapped_sign_reads_wrong():
    f = np.logspace(0, 9, 91)
    t_v, t_i, truth = loaded_loop(f)
    assert not np.allclose(m.double_injection(-t_v, -t_i), truth, rtol=0.1)


# ---- decay time after a small step ----

def test_decay_time_single_exponential():
    tau = 1.5e-6
    t = np.concatenate((np.linspace(0, 1e-6, 5), np.linspace(1.0001e-6, 30e-6, 3000)))
    y = np.where(t >= 1e-6, 0.5 + 40e-6 * np.exp(-(t - 1e-6) / tau), 0.5)
    assert m.decay_time(t, y, 1e-6) == pytest.approx(tau, rel=1e-2)


def test_decay_time_takes_the_slow_part_of_two():
    fast, slow = 0.2e-6, 3e-6
    t = np.linspace(0, 60e-6, 12001)
    y = 1.0 - 30e-6 * np.exp(-t / fast) - 10e-6 * np.exp(-t / slow)   # undershoot, slow tail
    # below 1/e^4 only the slow tail
    assert m.decay_time(t, y, 0.0) == pytest.approx(slow, rel=0.02)


def test_decay_time_slow_tail_under_a_tenfold_fast_part():
    fast, slow = 0.1e-6, 0.75e-6
    t = np.linspace(0, 20e-6, 40001)
    y = 0.5 + 100e-6 * np.exp(-t / fast) + 10e-6 * np.exp(-t / slow)
    assert m.decay_time(t, y, 0.0) == pytest.approx(slow, rel=0.03)


def test_decay_time_order_of_the_parts_does_not_matter():
    # amplitudes swapped
    t = np.linspace(0, 20e-6, 40001)
    a = 0.5 + 10e-6 * np.exp(-t / 0.1e-6) + 100e-6 * np.exp(-t / 0.75e-6)
    b = 0.5 + 100e-6 * np.exp(-t / 0.1e-6) + 10e-6 * np.exp(-t / 0.75e-6)
    assert m.decay_time(t, a, 0.0) == pytest.approx(0.75e-6, rel=0.03)
    assert m.decay_time(t, b, 0.0) == pytest.approx(0.75e-6, rel=0.03)


@pytest.mark.xfail(strict=True, reason="listed miss: a tail under about 1/20 of the fast part at "
                   "the peak lies below the deepest level followed (1/e^6) and is not seen")
def test_decay_time_slow_tail_under_a_hundredfold_fast_part():
    t = np.linspace(0, 20e-6, 40001)
    y = 0.5 + 100e-6 * np.exp(-t / 0.1e-6) + 1e-6 * np.exp(-t / 0.75e-6)
    assert m.decay_time(t, y, 0.0) == pytest.approx(0.75e-6, rel=0.1)


def test_decay_time_not_decayed_fails():
    t = np.linspace(0, 1e-6, 101)
    y = np.exp(-t / 10e-6)
    with pytest.raises(m.MeasureError, match="not decayed"):
        m.decay_time(t, y, 0.0, final=0.0)


def test_decay_time_flat_fails():
    t = np.linspace(0, 1e-6, 101)
    with pytest.raises(m.MeasureError, match="moved nothing"):
        m.decay_time(t, np.ones_like(t), 0.0)
