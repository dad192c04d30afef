"""Resolution check tests."""

import pytest

from jujar import resolution as r


def write(path, figures):
    path.write_text("".join(f"{k} = {v}\n" for k, v in figures.items()))
    return str(path)


def test_small_moves_hold_and_large_ones_do_not(tmp_path, capsys):
    base = write(tmp_path / "b.txt", {"tau_slow_us": 0.87, "shift_1meg_signed_uv": -906.3,
                                      "shift_100meg_signed_uv": -12.88})
    # 1 MHz holds, 100 MHz fails
    fine = write(tmp_path / "f.txt", {"tau_slow_us": 0.87, "shift_1meg_signed_uv": -917.1,
                                      "shift_100meg_signed_uv": -10.50})
    assert r.main(["res", base, fine]) == 1
    out = capsys.readouterr().out
    assert "shift_1meg_signed_uv: -906.3 -> -917.1 uV, moved 10.8 uV, allowed 45.3 uV: holds" in out
    assert "shift_100meg_signed_uv" in out and "MOVED TOO FAR" in out


def test_the_2_uv_floor_and_the_5_percent_bound():
    rows = r.compare({"shift_1g_signed_uv": 0.52, "shift_1meg_signed_uv": 100.0},
                     {"shift_1g_signed_uv": 2.4, "shift_1meg_signed_uv": 105.5})
    assert rows[0][-1] is True          # 1.88 uV under the 2 uV floor
    assert rows[1][-1] is False         # 5.5 uV over 5 % of 100 uV
    assert rows[1][4] == pytest.approx(5.0)


def test_a_sign_flip_is_a_move_of_twice_the_shift():
    rows = r.compare({"shift_1meg_signed_uv": -30.0}, {"shift_1meg_signed_uv": 30.0})
    assert rows[0][3] == pytest.approx(60.0) and rows[0][-1] is False


def test_either_order_of_the_runs_is_judged_on_the_base():
    a, b = {"shift_1meg_signed_uv": 40.0}, {"shift_1meg_signed_uv": 42.1}
    # base 40 uV: 2.1 uV fails
    assert r.compare(a, b)[0][-1] is False
    # base 42.1 uV: 2.1 uV holds
    assert r.compare(b, a)[0][4] == pytest.approx(2.105)
    assert r.compare(b, a)[0][-1] is True


def test_missing_file_fails(tmp_path, capsys):
    base = write(tmp_path / "b.txt", {"shift_1meg_signed_uv": 1.0})
    assert r.main(["res", base, str(tmp_path / "none.txt")]) == 1
    assert "cannot compare" in capsys.readouterr().err


def test_garbled_file_fails(tmp_path, capsys):
    base = write(tmp_path / "b.txt", {"shift_1meg_signed_uv": 1.0})
    fine = tmp_path / "f.txt"
    fine.write_text("shift_1meg_signed_uv = one\n")
    assert r.main(["res", base, str(fine)]) == 1
    assert "not a figure" in capsys.readouterr().err


def test_missing_shift_fails():
    with pytest.raises(r.ResolutionError, match="no shift_10meg"):
        r.compare({"shift_10meg_signed_uv": 1.0}, {"shift_1meg_signed_uv": 1.0})
    with pytest.raises(r.ResolutionError, match="no signed shift"):
        r.compare({"tau_slow_us": 1.0}, {"tau_slow_us": 1.0})
