"""Figures of the JUJAR benches from the files their decks write (signoff's `post` scripts).

    python3 -m jujar.post BENCH [FOLDER]

FOLDER defaults to $SIGNOFF_DIR, the run's folder. Prints "name = number" lines; exits non-zero
with the reason when a file is missing or garbled or a figure cannot be measured, so that a run
that cannot be judged fails.
"""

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


# The channel bench's signal (benches/channel.sp): 40 Hz, judged over 4 whole cycles from 100 ms.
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


# The EMI benches (benches/emi_*.sp): the disturbance frequencies, each file's tag, and the
# length of the judged window. The deck runs each frequency twice on the same time grid, at zero
# amplitude and disturbed, from the op, with the sine starting at t = 0.
EMI_FREQS = {"1meg": 1e6, "10meg": 1e7, "100meg": 1e8, "1g": 1e9}
EMI_STEP_AT = 1e-6      # the small supply step of the settling run (step.txt) starts here
SETTLE_TAUS = 7         # the window starts at least this many tau_slow after the sine (DR-7)
DRIFT_REL, DRIFT_ABS = 0.05, 2e-6


def emi_window_cycles(freq):
    """Whole cycles in the judged window: 20 at 1 MHz, 2 us of cycles above 10 MHz."""
    return max(20, int(round(freq * 2e-6)))


def emi(folder, psrr=True):
    """Rectified DC shifts of the follower under a sine disturbance.

    step.txt: t, v(out), sensed reference current, after a small supply step at EMI_STEP_AT: gives
    tau_slow, the slower of the two decays. emi_TAG_0.txt and emi_TAG_a.txt: t, v(out), v(node
    disturbed) at zero amplitude and disturbed. Two windows of whole cycles, tau_slow apart, end at
    the record's end; the first must start at least 7 tau_slow after the sine, and the shift must
    agree in both within 5 % or 2 uV, else the run fails.
    """
    step = m.read_columns(folder / "step.txt", ncols=3)
    tau = max(m.decay_time(step[:, 0], step[:, 1], EMI_STEP_AT),
              m.decay_time(step[:, 0], step[:, 2], EMI_STEP_AT))
    _emit("tau_slow_us", tau * 1e6)
    shifts, psrrs = {}, {}
    for tag, freq in EMI_FREQS.items():
        quiet = m.read_columns(folder / f"emi_{tag}_0.txt", ncols=3)
        loud = m.read_columns(folder / f"emi_{tag}_a.txt", ncols=3)
        end = min(quiet[-1, 0], loud[-1, 0])
        cycles = emi_window_cycles(freq)
        # the second window ends on the record's last whole cycle; the first lies tau_slow earlier
        gap = math.ceil(tau * freq) / freq
        start2 = math.floor((end - cycles / freq) * freq + 1e-6) / freq
        start1 = start2 - gap
        if start1 < SETTLE_TAUS * tau:
            raise m.MeasureError(f"{tag}: the window starts at {start1 * 1e6:.3g} us, before "
                                 f"{SETTLE_TAUS} tau_slow = {SETTLE_TAUS * tau * 1e6:.3g} us")
        moved = []
        for start in (start1, start2):
            moved.append(m.cycle_mean(loud[:, 0], loud[:, 1], freq, start, cycles)
                         - m.cycle_mean(quiet[:, 0], quiet[:, 1], freq, start, cycles))
        drift = abs(moved[1] - moved[0])
        _emit(f"shift_{tag}_signed_uv", moved[1] * 1e6)
        _emit(f"drift_{tag}_uv", drift * 1e6)
        if drift > max(DRIFT_REL * abs(moved[1]), DRIFT_ABS):
            raise m.MeasureError(f"{tag}: the shift moved {drift * 1e6:.3g} uV between windows "
                                 f"tau_slow apart: not settled")
        shifts[tag] = abs(moved[1])
        _emit(f"shift_{tag}_uv", shifts[tag] * 1e6)
        if psrr:
            out_h1 = m.first_harmonic(loud[:, 0], loud[:, 1], freq, start2, cycles)
            pin_h1 = m.first_harmonic(loud[:, 0], loud[:, 2], freq, start2, cycles)
            if out_h1 <= 0 or pin_h1 <= 0:
                raise m.MeasureError(f"{tag}: no first harmonic to compare")
            psrrs[tag] = 20 * math.log10(pin_h1 / out_h1)
            _emit(f"psrr_{tag}_db", psrrs[tag])
    _emit("shift_max_uv", m.largest(shifts)[1] * 1e6)
    if psrr:
        _emit("psrr_min_db", m.smallest(psrrs)[1])


def emi_input(folder):
    emi(folder, psrr=False)


BENCHES = {"ac": ac, "loop": loop, "channel": channel, "emi_supply": emi, "emi_input": emi_input}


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
