"""Datasheet plot tests."""

import numpy as np
import pytest

from jujar import plots
from jujar.measure import MeasureError


def png_size(path):
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    return int.from_bytes(data[16:20], "big"), int.from_bytes(data[20:24], "big")


def test_recovery_draws_records_of_different_lengths(tmp_path):
    t1, t2 = np.linspace(0, 60, 200), np.linspace(0, 300, 50)
    records = {"ss_cold": [("power-up", t1, -0.5 * np.exp(-t1 / 10))],
               "tt": [("elp +300 mV", t2, 0.3 * np.exp(-t2 / 40))]}
    plots.recovery(records, tmp_path / "recovery.png")
    assert png_size(tmp_path / "recovery.png") == (640, 400)


def test_recovery_fails_on_no_record_or_unequal_arrays(tmp_path):
    with pytest.raises(MeasureError, match="no recovery record"):
        plots.recovery({}, tmp_path / "r.png")
    with pytest.raises(MeasureError, match="no recovery record"):
        plots.recovery({"tt": []}, tmp_path / "r.png")
    with pytest.raises(MeasureError, match="differ in length"):
        plots.recovery({"tt": [("step", np.arange(5.0), np.arange(4.0))]}, tmp_path / "r.png")
    assert not (tmp_path / "r.png").exists()


def test_plots_fail_on_a_missing_run_folder(tmp_path, capsys):
    assert plots.main(["plots", str(tmp_path / "runs"), str(tmp_path / "records"),
                       str(tmp_path / "img")]) == 1
    assert "no such file" in capsys.readouterr().err
