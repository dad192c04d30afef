"""Datasheet curve and area tests."""

import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from jujar import datasheet as ds
from jujar.measure import MeasureError

CASES = Path(__file__).parent / "cases"


def write(path, *columns):
    np.savetxt(path, np.column_stack(columns), fmt="%.15e")


def band_pass(f, gain=100.0, f_low=1.0, f_high=4000.0):
    s = 1j * f
    return gain * (s / f_low) / (1 + s / f_low) / (1 + s / f_high)


def test_bode_of_a_band_pass():
    f = np.logspace(-3, 6, 181)
    h = band_pass(f)
    f_out, gain, phase = ds.bode(np.column_stack((f, h.real, h.imag)))
    assert np.array_equal(f_out, f)
    at = dict(zip(np.round(np.log10(f), 6), zip(gain, phase)))
    assert at[2.0][0] == pytest.approx(40.0, abs=0.01)
    # +90 below the band, 0 in it, -90 above
    assert at[-3.0][1] == pytest.approx(90.0, abs=0.1)
    assert at[0.0][1] == pytest.approx(45.0, abs=0.1)
    assert at[6.0][1] == pytest.approx(-90.0 + math.degrees(math.atan(4000 / 1e6)), abs=0.1)


def test_bode_of_an_inverting_band_pass_is_half_a_turn_away():
    f = np.logspace(-3, 6, 181)
    h = -band_pass(f)
    _, gain, phase = ds.bode(np.column_stack((f, h.real, h.imag)))
    mid = np.argmin(np.abs(f - 100))
    assert gain[mid] == pytest.approx(40.0, abs=0.01)
    assert abs(abs(phase[mid]) - 180.0) < 1.0


def test_bode_phase_is_unwrapped_past_half_a_turn():
    f = np.logspace(0, 4, 81)
    # three poles at 10 Hz: -270 degrees at the top
    h = 1 / (1 + 1j * f / 10) ** 3
    _, _, phase = ds.bode(np.column_stack((f, h.real, h.imag)))
    assert phase[-1] == pytest.approx(-3 * math.degrees(math.atan(1e3)), abs=0.1)
    assert np.all(np.diff(phase) < 0)


def test_bode_fails_on_falling_frequencies_or_two_columns():
    f = np.array([10.0, 1.0, 100.0])
    with pytest.raises(MeasureError, match="rising"):
        ds.bode(np.column_stack((f, f, f)))
    with pytest.raises(MeasureError, match="rows of f"):
        ds.bode(np.column_stack((f, f)))


def test_white_and_flicker_noise_integrate_exactly_on_a_coarse_grid():
    f = np.logspace(0, 3, 7)
    assert ds.integrated_rms(f, 1e-7 + 0 * f) == pytest.approx(1e-7 * math.sqrt(999), rel=1e-9)
    # 1/f: PSD 1e-12 / f, power 1e-12 ln(1000)
    assert ds.integrated_rms(f, 1e-6 / np.sqrt(f)) == pytest.approx(
        math.sqrt(1e-12 * math.log(1000)), rel=1e-9)


def test_noise_of_a_negative_or_zero_density_fails():
    f = np.logspace(0, 3, 7)
    with pytest.raises(MeasureError):
        ds.integrated_rms(f, -1e-7 + 0 * f)
    with pytest.raises(MeasureError):
        ds.integrated_rms(f, 0 * f)


def test_ngspice_refers_each_interval_at_its_upper_gain():
    f = np.logspace(0, 3, 13)
    # white output noise; gain squared 10 f: input PSD 1e-11 / f
    onoise = 1e-5 + 0 * f
    inoise = onoise / np.sqrt(1e4 * f / 1e3)
    upper = math.sqrt(1e-11 * np.sum(np.diff(f) / f[1:]))
    assert ds.input_rms_as_ngspice(f, inoise, onoise) == pytest.approx(upper, rel=1e-9)
    # the exact integral of the input density is larger
    assert ds.integrated_rms(f, inoise) == pytest.approx(math.sqrt(1e-11 * math.log(1e3)), rel=1e-9)
    assert ds.integrated_rms(f, inoise) > 1.05 * upper


def test_ngspice_rule_with_a_flat_gain_is_the_plain_integral():
    f = np.logspace(0, 3, 7)
    onoise = 1e-3 / np.sqrt(f)
    assert ds.input_rms_as_ngspice(f, onoise / 100, onoise) == pytest.approx(
        ds.integrated_rms(f, onoise / 100), rel=1e-9)


def noise_folder(folder, density):
    f = np.logspace(0, 3, 61)
    write(folder / "noise.txt", f, density + 0 * f, 100 * density + 0 * f)
    shutil.copy(CASES / "noise_run.log", folder / "run.log")


def test_noise_run_matches_the_bench_figure(tmp_path):
    # the log says 3.1607 uVrms: 100 nV/rtHz over 999 Hz
    noise_folder(tmp_path, 1e-7)
    f, density = ds.noise_run(tmp_path)
    assert len(f) == 61 and density[0] == pytest.approx(1e-7)


def test_noise_run_fails_on_a_density_twice_the_bench_figure(tmp_path):
    noise_folder(tmp_path, 2e-7)
    with pytest.raises(MeasureError, match="not the bench's"):
        ds.noise_run(tmp_path)


def test_noise_run_fails_without_its_log_or_figure(tmp_path):
    noise_folder(tmp_path, 1e-7)
    (tmp_path / "run.log").write_text("iref_na = 200\n")
    with pytest.raises(MeasureError, match="0 lines of noise_uvrms"):
        ds.noise_run(tmp_path)
    (tmp_path / "run.log").unlink()
    with pytest.raises(MeasureError, match="no such file"):
        ds.noise_run(tmp_path)


def test_log_figure_that_is_not_a_number_fails(tmp_path):
    (tmp_path / "run.log").write_text("noise_uvrms = nan\n")
    with pytest.raises(MeasureError, match="not finite"):
        ds.log_figure(tmp_path / "run.log", "noise_uvrms")
    (tmp_path / "run.log").write_text("noise_uvrms = five\n")
    with pytest.raises(MeasureError, match="not a number"):
        ds.log_figure(tmp_path / "run.log", "noise_uvrms")


def test_emi_points_in_frequency_order():
    f, psrr = ds.emi_points(CASES / "emi_supply_post.log", "psrr")
    assert list(f) == [1e6, 1e7, 1e8, 1e9]
    assert list(psrr) == [31.2, 44.7, 52.1, 38.6]
    f, shift = ds.emi_points(CASES / "emi_supply_post.log", "shift")
    # signed, not the absolute figures
    assert list(shift) == [-1.85, 0.53, -0.48, 0.05]


def test_emi_points_do_not_follow_the_line_order(tmp_path):
    lines = (CASES / "emi_supply_post.log").read_text().splitlines()
    (tmp_path / "post.log").write_text("\n".join(reversed(lines)) + "\n")
    f, psrr = ds.emi_points(tmp_path / "post.log", "psrr")
    assert list(f) == [1e6, 1e7, 1e8, 1e9]
    assert list(psrr) == [31.2, 44.7, 52.1, 38.6]


def test_emi_points_fail_on_a_missing_frequency_or_a_garbled_line(tmp_path):
    text = (CASES / "emi_supply_post.log").read_text()
    (tmp_path / "a.log").write_text(text.replace("psrr_100meg_db = 52.1\n", ""))
    with pytest.raises(MeasureError, match="no psrr_100meg_db"):
        ds.emi_points(tmp_path / "a.log", "psrr")
    (tmp_path / "b.log").write_text(text + "emi supply: cannot measure\n")
    with pytest.raises(MeasureError, match="not a figure"):
        ds.emi_points(tmp_path / "b.log", "psrr")
    with pytest.raises(MeasureError):
        ds.emi_points(tmp_path / "missing.log", "shift")


def sweep(path, f, supply, inp, header="# f_hz supply_shift_uv input_shift_uv\n"):
    rows = "".join(f"{a:.6e} {b:.6e} {c:.6e}\n" for a, b, c in zip(f, supply, inp))
    path.write_text(header + rows)
    return path


def test_model_sweep_reads_signed_columns_past_comments(tmp_path):
    f = np.logspace(5, 9, 41)
    path = sweep(tmp_path / "s.txt", f, -np.log10(f), 2 * np.log10(f))
    f_out, supply, inp = ds.read_model_sweep(path)
    assert f_out == pytest.approx(f)
    assert supply[0] == pytest.approx(-5.0) and inp[-1] == pytest.approx(18.0)


def test_model_sweep_fails_short_of_the_span_or_falling(tmp_path):
    f = np.logspace(6, 9, 31)
    with pytest.raises(MeasureError, match="spans"):
        ds.read_model_sweep(sweep(tmp_path / "a.txt", f, f, f))
    f = np.logspace(5, 9, 41)[::-1]
    with pytest.raises(MeasureError, match="rising"):
        ds.read_model_sweep(sweep(tmp_path / "b.txt", f, f, f))


def test_model_sweep_fails_garbled_missing_or_two_columns(tmp_path):
    with pytest.raises(MeasureError, match="not a line of numbers"):
        ds.read_model_sweep(CASES / "model_sweep_garbled.txt")
    with pytest.raises(MeasureError, match="no such file"):
        ds.read_model_sweep(tmp_path / "model_sweep.txt")
    (tmp_path / "c.txt").write_text("1e5 1\n1e9 2\n")
    with pytest.raises(MeasureError, match="2 columns"):
        ds.read_model_sweep(tmp_path / "c.txt")


def test_cmim_area_sums_w_times_l(tmp_path):
    (tmp_path / "c.spice").write_text(
        "* caps\n.subckt c a b\n"
        "xc1 a b cap_cmim w=74u l=74u\n"
        "xc2 a b cap_cmim w=40.8u l=20u\n"
        "* xc3 a b cap_cmim w=1m l=1m\n"
        "xr a b rppd w=0.5u l=12u\n.ends c\n")
    area, count = ds.cmim_area_um2(tmp_path / "c.spice")
    assert count == 2
    assert area == pytest.approx(74 * 74 + 40.8 * 20)


def test_cmim_without_a_length_or_file_fails(tmp_path):
    (tmp_path / "c.spice").write_text("xc1 a b cap_cmim w=74u\n")
    with pytest.raises(MeasureError, match="without w and l"):
        ds.cmim_area_um2(tmp_path / "c.spice")
    with pytest.raises(MeasureError, match="no such file"):
        ds.cmim_area_um2(tmp_path / "none.spice")


def test_gds_area_merges_overlaps_and_reads_one_layer(tmp_path):
    import klayout.db as db
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    child = layout.create_cell("child")
    mim, other = layout.layer(36, 0), layout.layer(8, 0)
    # 10 x 10 and 10 x 10 overlapping by 5 x 10: 150 um2
    top.shapes(mim).insert(db.DBox(0, 0, 10, 10))
    top.shapes(mim).insert(db.DBox(5, 0, 15, 10))
    top.shapes(other).insert(db.DBox(0, 0, 100, 100))
    # child placed twice, 4 um2 each
    child.shapes(mim).insert(db.DBox(0, 0, 2, 2))
    top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(50, 50)))
    top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(60, 50)))
    layout.write(str(tmp_path / "t.gds"))
    assert ds.gds_area_um2(tmp_path / "t.gds") == pytest.approx(158.0)
    with pytest.raises(MeasureError, match="no such file"):
        ds.gds_area_um2(tmp_path / "none.gds")


def test_mim_command_prints_each_file_and_fails_on_none(tmp_path, capsys):
    (tmp_path / "c.spice").write_text("xc1 a b cap_cmim w=10u l=20u\n")
    assert ds.main(["ds", "mim", str(tmp_path / "c.spice")]) == 0
    assert "(1 cap_cmim as simulated) = 200" in capsys.readouterr().out
    assert ds.main(["ds", "mim"]) == 1
    assert ds.main(["ds", "mim", str(tmp_path / "none.spice")]) == 1
