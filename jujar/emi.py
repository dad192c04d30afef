"""EMI bench figures."""

import math
import sys

from jujar import measure as m
from jujar.post import _emit, _folder


# disturbance frequencies by file tag
EMI_FREQS = {"1meg": 1e6, "10meg": 1e7, "100meg": 1e8, "1g": 1e9}
EMI_STEP_AT = 1e-6      # supply step time
SETTLE_TAUS = 7         # window start, in tau_slow
DRIFT_REL, DRIFT_ABS = 0.05, 2e-6     # settled drift bound


# window cycles; the decks size their records with the same counts
EMI_WINDOW_CYCLES = {"1meg": 10, "10meg": 20, "100meg": 50, "1g": 200}
LIVE_VOUT_TOL = 0.02     # live follower output against its input level


def emi_window_cycles(tag):
    """Whole cycles in the judged window at the frequency tagged `tag`."""
    return EMI_WINDOW_CYCLES[tag]


def check_live(folder, step):
    """Raise unless the op and the end of the step run are live.

    live.txt: v(out) at the op (V), sensed reference current (nA), window low and high (nA),
    the input's DC level (V).
    """
    live = m.read_columns(folder / "live.txt", ncols=1)
    if live.shape[0] != 5:
        raise m.MeasureError(f"live.txt: {live.shape[0]} lines, expected five")
    vout, iref, lo, hi, level = live[:, 0]
    _emit("live_vout_v", vout)
    _emit("live_iref_na", iref)
    if abs(vout - level) >= LIVE_VOUT_TOL:
        raise m.MeasureError(f"dead: the follower's output sits at {vout:.4g} V, not within "
                             f"{LIVE_VOUT_TOL * 1e3:g} mV of its input at {level:g} V")
    for name, current in (("at the op", iref), ("after the step run", step[-1, 2] * 1e9)):
        if not lo < current < hi:
            raise m.MeasureError(f"dead: the reference current {name} is {current:.4g} nA, "
                                 f"outside its window [{lo:g}, {hi:g}] nA")


def emi(folder, psrr=True):
    """Rectified DC shifts of the follower under a sine disturbance.

    step.txt: t, v(out), sensed reference current. emi_TAG_0.txt, emi_TAG_a.txt: t, v(out),
    v(disturbed node), at zero amplitude and disturbed.
    """
    step = m.read_columns(folder / "step.txt", ncols=3)
    check_live(folder, step)
    tau_out = m.decay_time(step[:, 0], step[:, 1], EMI_STEP_AT)
    tau_iref = m.decay_time(step[:, 0], step[:, 2], EMI_STEP_AT)
    _emit("tau_out_us", tau_out * 1e6)
    _emit("tau_iref_us", tau_iref * 1e6)
    tau = max(tau_out, tau_iref)
    _emit("tau_slow_us", tau * 1e6)
    shifts, psrrs = {}, {}
    for tag, freq in EMI_FREQS.items():
        quiet = m.read_columns(folder / f"emi_{tag}_0.txt", ncols=3)
        loud = m.read_columns(folder / f"emi_{tag}_a.txt", ncols=3)
        end = min(quiet[-1, 0], loud[-1, 0])
        cycles = emi_window_cycles(tag)
        # two windows tau_slow apart, the later at the end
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


BENCHES = {"supply": emi, "input": emi_input}


def main(argv):
    if len(argv) < 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m jujar.emi {{{'|'.join(BENCHES)}}} [FOLDER]", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[1]](_folder(argv))
    except m.MeasureError as error:
        print(f"emi {argv[1]}: cannot measure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
