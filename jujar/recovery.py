"""Channel recovery times."""

import sys

import numpy as np

from jujar import measure as m
from jujar.post import _emit, _folder

# record.txt: t, v(out), v(vref), v(inp), v(inm), v(vdd), stimulus
RECORD_COLUMNS = 7
# bands about the final value (V), by figure name
BANDS = (("settle_10mv_s", 10e-3), ("settle_1mv_s", 1e-3))
# each late window is this part of the record after the event; the deck records 12 tau_slow
LATE_PARTS = 12
# a band is resolved when the late windows drift by at most a quarter of it, and stay within a
# quarter of it of their mean, which lies within a quarter of it of the op's output
DRIFT_PART, RESOLUTION_PART = 0.25, 0.25
# an end further than this from the op's output is another state (V)
RETURN_BAND = 10e-3
# the event starts where the stimulus has left its first value by this part of its change
EVENT_PART = 1e-3
# least stimulus change that counts as an event (V)
EVENT_MIN = 1e-3


class Record:
    """One recovery record: the output against the reference after one event."""

    def __init__(self, table, op):
        self.op = op
        self.t = table[:, 0]
        self.y = table[:, 1] - table[:, 2]
        self.stim = table[:, 6]
        m._check_wave(self.t, self.y)
        self.t_event = event_time(self.t, self.stim)
        span = self.t[-1] - self.t_event
        self.window = span / LATE_PARTS
        self.late_start = self.t[-1] - 2 * self.window
        if self.late_start <= self.t_event:
            raise m.MeasureError("no record after the event")
        end = self.t[-1]
        self.final = m.mean(self.t, self.y, end - self.window, end)
        self.drift = self.final - m.mean(self.t, self.y, self.late_start, end - self.window)
        late = self.t >= self.late_start
        self.scatter = float(np.max(np.abs(self.y[late] - self.final)))
        self.resolution = max(self.scatter, abs(self.final - self.op))
        after = self.t >= self.t_event
        dev = self.y[after] - self.final
        self.peak = float(dev[np.argmax(np.abs(dev))])


def read_op(path):
    """The one number of op.txt."""
    if not path.is_file():
        raise m.MeasureError(f"{path}: no such file")
    words = path.read_text(errors="replace").split()
    try:
        if len(words) != 1:
            raise ValueError
        value = float(words[0])
    except ValueError:
        raise m.MeasureError(f"{path}: not one number: {' '.join(words)[:60]!r}") from None
    if not np.isfinite(value):
        raise m.MeasureError(f"{path}: a value that is not finite")
    return value


def event_time(t, stim):
    """Start of the stimulus's edge: the last point before it leaves its first value."""
    change = stim[-1] - stim[0]
    if abs(change) < EVENT_MIN:
        raise m.MeasureError(f"the stimulus moves by {change:.3g} V: no event in the record")
    moved = np.nonzero(np.abs(stim - stim[0]) > EVENT_PART * abs(change))[0]
    first = int(moved[0])
    if first == 0:
        raise m.MeasureError("the stimulus has moved at the first point: the record starts after the event")
    return float(t[first - 1])


def band_entry(t, y, final, band, t_from):
    """Time after t_from from which |y - final| stays within band; t_from if it never leaves."""
    after = np.nonzero(t >= t_from)[0]
    outside = np.abs(y[after] - final) > band
    if outside[-1]:
        raise m.MeasureError(f"the record ends {1e3 * (y[-1] - final):+.3g} mV from its final value, "
                             f"outside {1e3 * band:g} mV")
    if not outside.any():
        return t_from
    last = int(after[np.nonzero(outside)[0][-1]])
    d0, d1 = y[last] - final, y[last + 1] - final
    edge = band if d0 > 0 else -band
    frac = (d0 - edge) / (d0 - d1)
    return float(t[last] + frac * (t[last + 1] - t[last]))


def settle(record, band):
    """Time from the event until the output stays within band of its final value."""
    if abs(record.drift) > DRIFT_PART * band:
        raise m.MeasureError(f"not settled: the two late windows differ by {1e3 * record.drift:+.3g} mV, "
                             f"more than {1e3 * DRIFT_PART * band:g} mV")
    if abs(record.final - record.op) > RETURN_BAND:
        raise m.MeasureError(f"did not return: the record ends at {1e3 * record.final:+.4g} mV, "
                             f"{1e3 * (record.final - record.op):+.4g} mV from the op's output")
    if record.resolution > RESOLUTION_PART * band:
        raise m.MeasureError(f"below the record's resolution: the late windows lie up to "
                             f"{1e3 * record.scatter:.3g} mV from their mean and the mean "
                             f"{1e3 * abs(record.final - record.op):.3g} mV from the op's output, "
                             f"more than {1e3 * RESOLUTION_PART * band:g} mV")
    return band_entry(record.t, record.y, record.final, band, record.t_event) - record.t_event


def recovery(folder):
    """Settling of out - vref after the event of record.txt; returns the names not measured.

    op.txt: out - vref at the channel's op at the full supply (V).
    """
    record = Record(m.read_columns(folder / "record.txt", ncols=RECORD_COLUMNS), read_op(folder / "op.txt"))
    _emit("t_event_s", record.t_event)
    _emit("final_mv", 1e3 * record.final)
    _emit("drift_mv", 1e3 * record.drift)
    _emit("scatter_mv", 1e3 * record.scatter)
    _emit("op_offset_mv", 1e3 * (record.final - record.op))
    _emit("peak_mv", 1e3 * record.peak)
    missing = []
    for name, band in BANDS:
        try:
            _emit(name, settle(record, band))
        except m.MeasureError as error:
            print(f"recovery: {name} not measured: {error}", file=sys.stderr)
            missing.append(name)
    return missing


def main(argv):
    if len(argv) > 2:
        print("usage: python3 -m jujar.recovery [FOLDER]", file=sys.stderr)
        return 2
    try:
        missing = recovery(_folder(["post", "recovery"] + argv[1:]))
    except m.MeasureError as error:
        print(f"recovery: cannot measure: {error}", file=sys.stderr)
        return 1
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
