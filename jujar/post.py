"""Bench figure scripts."""

import math
import os
import sys
from pathlib import Path

import numpy as np

from jujar import measure as m


def _folder(argv):
    if len(argv) > 2:
        return Path(argv[2])
    if "SIGNOFF_DIR" not in os.environ:
        raise m.MeasureError("no folder given and SIGNOFF_DIR is not set")
    return Path(os.environ["SIGNOFF_DIR"])


def _emit(name, value):
    if not math.isfinite(value):
        raise m.MeasureError(f"{name} is not finite")
    print(f"{name} = {value:.6g}")


def ac(folder):
    """Channel gain at 100 Hz and the -3 dB corners, from ac.txt: f, Re H, Im H."""
    table = m.read_columns(folder / "ac.txt", ncols=3)
    f = table[:, 0]
    gain_db = 20 * np.log10(np.abs(table[:, 1] + 1j * table[:, 2]))
    _emit("gain_db", float(np.interp(2.0, np.log10(f), gain_db)))
    low, high = m.band_corners(f, gain_db, 100.0)
    _emit("f_low_hz", low)
    _emit("f_high_hz", high)


def loop(folder):
    """Phase margin and unity-gain frequency by two injections at the break.

    loop_v.txt: f, Re/Im v(returned side), Re/Im v(forward side), with the voltage injected.
    loop_i.txt: f, Re/Im of the current from the returned side into the node, Re/Im of the
    current from the node into the forward side, with the current injected.
    """
    tv = m.read_columns(folder / "loop_v.txt", ncols=5)
    ti = m.read_columns(folder / "loop_i.txt", ncols=5)
    if tv.shape != ti.shape or not np.allclose(tv[:, 0], ti[:, 0]):
        raise m.MeasureError("the two injections were swept on different frequencies")
    v_ret, v_fwd = tv[:, 1] + 1j * tv[:, 2], tv[:, 3] + 1j * tv[:, 4]
    i_ret, i_fwd = ti[:, 1] + 1j * ti[:, 2], ti[:, 3] + 1j * ti[:, 4]
    t = m.double_injection(-v_ret / v_fwd, -i_ret / i_fwd)
    ugf, pm = m.loop_margins(tv[:, 0], t)
    _emit("ugf_hz", ugf)
    _emit("pm_deg", pm)


# channel bench signal and window
CHANNEL_FREQ, CHANNEL_START, CHANNEL_CYCLES = 40.0, 0.1, 4


def channel(folder):
    """Gain of the whole channel on a transient: first harmonic of out over that of the input.

    tran.txt: t, v(out), differential input EMF.
    """
    table = m.read_columns(folder / "tran.txt", ncols=3)
    t = table[:, 0]
    out = m.first_harmonic(t, table[:, 1], CHANNEL_FREQ, CHANNEL_START, CHANNEL_CYCLES)
    inp = m.first_harmonic(t, table[:, 2], CHANNEL_FREQ, CHANNEL_START, CHANNEL_CYCLES)
    if inp <= 0:
        raise m.MeasureError("the input carries no signal")
    _emit("out_peak_mv", out * 1e3)
    _emit("gain_db", 20 * math.log10(out / inp))


BENCHES = {"ac": ac, "loop": loop, "channel": channel}


def main(argv):
    if len(argv) < 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m jujar.post {{{'|'.join(BENCHES)}}} [FOLDER]", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[1]](_folder(argv))
    except m.MeasureError as error:
        print(f"post {argv[1]}: cannot measure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
