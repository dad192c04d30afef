"""Datasheet plots."""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from jujar import datasheet as ds  # noqa: E402
from jujar import measure as m  # noqa: E402
from jujar import recovery as rec  # noqa: E402

SIZE, DPI = (6.4, 4.0), 100      # 640 x 400 px
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ff_hot": "tab:red"}
RESOLUTION_UV = 2.0              # EMI benches' resolution (make emi-resolution)
SHIFT_LIMIT_UV = 1000.0
PSRR_STRETCH_DB = 40.0


def _save(fig, path):
    fig.savefig(path, dpi=DPI, metadata={"Software": None})
    plt.close(fig)
    print(f"plots: wrote {path}")


def gain_phase(curves, path):
    """curves: {corner: (f, gain_db, phase_deg)}."""
    fig, (ag, ap) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    for corner, (f, gain, phase) in curves.items():
        ag.semilogx(f, gain, color=COLOURS[corner], label=corner)
        ap.semilogx(f, phase, color=COLOURS[corner], label=corner)
    ag.set_ylabel("gain (dB)")
    ag.set_ylim(-20, 45)
    ap.set_ylabel("phase (deg)")
    ap.set_xlabel("frequency (Hz)")
    ag.set_title("Channel gain and phase, out / (elp - eln)")
    for ax in (ag, ap):
        ax.grid(True, which="both", alpha=0.3)
    ag.legend(loc="lower center")
    fig.tight_layout()
    _save(fig, path)


def noise(curves, path):
    """curves: {corner: (f, input-referred density in V/rtHz)}."""
    fig, ax = plt.subplots(figsize=SIZE)
    for corner, (f, density) in curves.items():
        ax.loglog(f, density * 1e9, color=COLOURS[corner], label=corner)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("input-referred noise (nV/rtHz)")
    ax.set_title("Input-referred noise density")
    ax.grid(True, which="both", alpha=0.3)
    ax.legend()
    fig.tight_layout()
    _save(fig, path)


def psrr(points, path):
    """points: {corner: (f, psrr_db)} at the EMI frequencies."""
    fig, ax = plt.subplots(figsize=SIZE)
    for corner, (f, db) in points.items():
        ax.semilogx(f, db, "o-", color=COLOURS[corner], label=corner)
    ax.axhline(PSRR_STRETCH_DB, color="grey", linestyle="--", label="stretch row, 40 dB")
    ax.set_xlabel("frequency of 50 mV peak on VDD (Hz)")
    ax.set_ylabel("large-signal PSRR (dB)")
    ax.set_title("Large-signal PSRR, OTA follower, first harmonic")
    ax.set_ylim(20, 50)
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(loc="lower right")
    fig.tight_layout()
    _save(fig, path)


def startup(curves, path):
    """curves: {corner: (t, reference current in nA, vdd)} for the 10 us ramp from zero."""
    fig, ax = plt.subplots(figsize=SIZE)
    av = ax.twinx()
    top = 0.0
    for corner, (t, iref, vdd) in curves.items():
        ax.plot(t * 1e6, iref, color=COLOURS[corner], label=corner)
        av.plot(t * 1e6, vdd, color=COLOURS[corner], linestyle=":", linewidth=1)
        top = max(top, iref[-1])
    ax.set_ylim(-0.1 * top, 1.9 * top)
    av.set_ylim(0, 2.0)
    ax.set_xlim(0, 50)
    ax.set_xlabel("time (us)")
    ax.set_ylabel("sensed reference current (nA), solid")
    av.set_ylabel("VDD (V), dotted")
    ax.set_title("Reference start-up, 10 us supply ramp from zero")
    ax.grid(True, alpha=0.3)
    ax.legend(loc="upper right", ncol=3)
    fig.tight_layout()
    _save(fig, path)


def shift(model, points, path):
    """model: {corner: (f, supply_uv, input_uv)}; points: {case: {corner: (f, shift_uv)}}."""
    fig, axes = plt.subplots(1, 2, figsize=SIZE, sharey=True)
    ticks = [-1000, -100, -10, -1, 0, 1, 10, 100, 1000]
    for ax, case, column in ((axes[0], "supply", 1), (axes[1], "input", 2)):
        ax.axhspan(-RESOLUTION_UV, RESOLUTION_UV, color="0.9", label="resolution, 2 uV")
        for sign in (1, -1):
            ax.axhline(sign * SHIFT_LIMIT_UV, color="grey", linestyle="--")
        for corner, sweep in model.items():
            ax.plot(sweep[0], sweep[column], color=COLOURS[corner], label=f"{corner}, model")
        for corner, (f, uv) in points[case].items():
            ax.plot(f, uv, "o", color=COLOURS[corner], markerfacecolor="none", markersize=6,
                    label=f"{corner}, extracted")
        ax.set_xscale("log")
        ax.set_yscale("symlog", linthresh=1.0)
        ax.set_ylim(-2 * SHIFT_LIMIT_UV, 2 * SHIFT_LIMIT_UV)
        ax.set_yticks(ticks, [str(v) for v in ticks])
        ax.set_xlim(ds.SWEEP_SPAN[0] * 0.7, ds.SWEEP_SPAN[1] * 1.4)
        ax.set_xlabel("frequency (Hz)")
        ax.set_title(f"{case}, 50 mV peak")
        ax.grid(True, which="major", alpha=0.3)
    axes[0].set_ylabel("output DC shift, signed (uV)")
    handles, labels = axes[0].get_legend_handles_labels()
    fig.legend(handles, labels, loc="lower center", ncol=4, fontsize=7, frameon=False)
    fig.tight_layout(rect=(0, 0.1, 1, 1))
    _save(fig, path)


RECOVERY_CASES = (("power_up", "power-up"), ("elp_p300", "elp +300 mV"), ("elp_m300", "elp -300 mV"),
                  ("eln_p300", "eln +300 mV"), ("eln_m300", "eln -300 mV"))
RECOVERY_CORNERS = ("ss_cold", "tt")


def recovery(records, path):
    """records: {corner: [(label, t after the event in s, out - vref in V), ...]}."""
    if not records or not all(records.values()):
        raise m.MeasureError("no recovery record to plot")
    fig, axes = plt.subplots(1, len(records), figsize=SIZE, sharey=True)
    for ax, (corner, curves) in zip(np.atleast_1d(axes), records.items()):
        for label, t, out in curves:
            t, out = np.asarray(t, dtype=float), np.asarray(out, dtype=float)
            if t.shape != out.shape or len(t) < 2:
                raise m.MeasureError(f"{label}: time and output differ in length or are too short")
            keep = t > 0
            ax.plot(t[keep], 1e3 * out[keep], label=label, lw=1)
        ax.set_xscale("log")
        ax.set_xlim(1e-4, None)
        ax.set_ylim(-600, 600)
        ax.set_xlabel("time after the event (s)")
        ax.set_title(corner, fontsize=9)
        ax.grid(True, alpha=0.3)
    np.atleast_1d(axes)[0].set_ylabel("out - vref (mV)")
    np.atleast_1d(axes)[0].legend(fontsize=7)
    fig.tight_layout()
    _save(fig, path)


def recovery_records(root):
    """Each corner's five records of make recovery, as time after the event and out - vref."""
    records = {}
    for corner in RECOVERY_CORNERS:
        records[corner] = []
        for case, label in RECOVERY_CASES:
            path = Path(root) / corner / case / "record.txt"
            print(f"plots: reading {path}")
            table = m.read_columns(path, ncols=rec.RECORD_COLUMNS)
            t0 = rec.event_time(table[:, 0], table[:, 6])
            records[corner].append((label, table[:, 0] - t0, table[:, 1] - table[:, 2]))
    return records


def _each(root, bench, read):
    out = {}
    for corner in ds.CORNERS:
        folder = ds.run_folder(root, bench, corner)
        print(f"plots: reading {folder}")
        out[corner] = read(folder)
    return out


def main(argv):
    if len(argv) != 4:
        print("usage: python3 -m jujar.plots RUNS RECORDS IMG", file=sys.stderr)
        return 2
    root, records, img = Path(argv[1]), Path(argv[2]), Path(argv[3])
    img.mkdir(parents=True, exist_ok=True)
    try:
        gain_phase(_each(root, "ac", lambda d: ds.bode(m.read_columns(d / "ac.txt", ncols=3))),
                   img / "gain_phase.png")
        noise(_each(root, "noise", ds.noise_run), img / "noise.png")
        psrr(_each(root, "emi_supply", lambda d: ds.emi_points(d / "post.log", "psrr")),
             img / "psrr.png")
        startup(_each(root, "startup", lambda d: tuple(
            m.read_columns(d / "startup_0.txt", ncols=3).T)), img / "startup.png")
        model = _each(root, "model", lambda d: ds.read_model_sweep(d / "model_sweep.txt"))
        points = {case: _each(root, bench, lambda d: ds.emi_points(d / "post.log", "shift"))
                  for case, bench in (("supply", "emi_supply"), ("input", "emi_input"))}
        shift(model, points, img / "shift.png")
        recovery(recovery_records(records), img / "recovery.png")
    except m.MeasureError as error:
        print(f"plots: cannot plot: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
