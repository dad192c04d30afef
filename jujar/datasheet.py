"""Datasheet curves and areas."""

import math
import re
import sys
from pathlib import Path

import numpy as np

from jujar import measure as m
from jujar.emi import EMI_FREQS
from jujar.resolution import ResolutionError, read_figures

CORNERS = ("tt", "ss_cold", "ff_hot")
SWEEP_SPAN = (1e5, 1e9)      # model sweep, Hz
MIM_LAYER = (36, 0)          # the kit's MIM drawing layer
NOISE_AGREE = 0.002          # density integral against the bench's figure
SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3, "meg": 1e6}


def run_folder(root, bench, corner):
    """Run folder of `signoff sim ... BENCH --out ROOT/BENCH` at one corner."""
    return Path(root) / bench / "spec" / bench / corner


def bode(table):
    """Frequency, gain (dB) and phase (degrees, unwrapped) from columns f, Re H, Im H."""
    table = np.asarray(table, dtype=float)
    if table.ndim != 2 or table.shape[1] != 3 or len(table) < 2:
        raise m.MeasureError("a transfer function needs rows of f, Re H, Im H")
    f, h = table[:, 0], table[:, 1] + 1j * table[:, 2]
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise m.MeasureError("frequencies must be positive and rising")
    if np.any(h == 0):
        raise m.MeasureError("a transfer function of zero has no gain in dB")
    return f, 20 * np.log10(np.abs(h)), np.degrees(np.unwrap(np.angle(h)))


def _power_law_areas(f, psd):
    """Integral of a PSD over each interval, taken as a power of f between points."""
    p0, p1 = psd[:-1], psd[1:]
    f0, f1 = f[:-1], f[1:]
    ratio = f1 / f0
    k = np.log(p1 / p0) / np.log(ratio)
    # k = -1 is the logarithm
    near = np.abs(k + 1) < 1e-9
    kk = np.where(near, 0.0, k)
    area = p0 * f0 * (ratio ** (kk + 1) - 1) / (kk + 1)
    return np.where(near, p0 * f0 * np.log(ratio), area)


def _check_density(f, *densities):
    f = np.asarray(f, dtype=float)
    out = [np.asarray(d, dtype=float) for d in densities]
    if f.ndim != 1 or len(f) < 2 or any(d.shape != f.shape for d in out):
        raise m.MeasureError("a noise density needs equal-length frequency and value arrays")
    if np.any(f <= 0) or np.any(np.diff(f) <= 0) or any(np.any(d <= 0) for d in out):
        raise m.MeasureError("frequencies must be positive and rising, densities positive")
    return f, out


def integrated_rms(f, density):
    """RMS of a noise density (units per root hertz) over its span, the PSD taken as a power of
    f between points: exact for white and 1/f noise on any grid."""
    f, (density,) = _check_density(f, density)
    return float(math.sqrt(np.sum(_power_law_areas(f, density ** 2))))


def input_rms_as_ngspice(f, inoise, onoise):
    """Input-referred RMS as ngspice's .noise integrates it: the output PSD as a power of f
    between points, each interval referred to the input by the gain at its upper point."""
    f, (inoise, onoise) = _check_density(f, inoise, onoise)
    gain_sq_inv = (inoise / onoise) ** 2
    return float(math.sqrt(np.sum(_power_law_areas(f, onoise ** 2) * gain_sq_inv[1:])))

def log_figure(path, name):
    """The one figure `name` that a deck echoed into its log ("name = number")."""
    path = Path(path)
    if not path.is_file():
        raise m.MeasureError(f"{path}: no such file")
    values = [line.split(" = ", 1)[1] for line in path.read_text(errors="replace").splitlines()
              if line.startswith(f"{name} = ")]
    if len(values) != 1:
        raise m.MeasureError(f"{path}: {len(values)} lines of {name}, expected one")
    try:
        value = float(values[0])
    except ValueError:
        raise m.MeasureError(f"{path}: {name} is not a number: {values[0]!r}") from None
    if not math.isfinite(value):
        raise m.MeasureError(f"{path}: {name} is not finite")
    return value


def noise_run(folder):
    """Input-referred density (f, V/rtHz) of a noise run (noise.txt: f, input and output
    density), once it integrates to the bench's noise_uvrms within NOISE_AGREE."""
    folder = Path(folder)
    table = m.read_columns(folder / "noise.txt", ncols=3)
    f, inoise, onoise = table.T
    rms = input_rms_as_ngspice(f, inoise, onoise) * 1e6
    printed = log_figure(folder / "run.log", "noise_uvrms")
    print(f"datasheet: {folder.name}: the density integrates to {rms:.5g} uVrms, "
          f"the bench printed {printed:.5g}")
    if abs(rms - printed) > NOISE_AGREE * printed:
        raise m.MeasureError(f"{folder}: the density integrates to {rms:.5g} uVrms, "
                             f"not the bench's {printed:.5g}")
    return f, inoise

def post_figures(path):
    """Figures of a post script's log ("name = number" lines)."""
    try:
        return read_figures(path)
    except ResolutionError as error:
        raise m.MeasureError(str(error)) from None


def emi_points(path, kind):
    """Frequencies and figures of one EMI run: kind "psrr" (dB) or "shift" (signed uV)."""
    pattern = {"psrr": "psrr_{}_db", "shift": "shift_{}_signed_uv"}[kind]
    figures = post_figures(path)
    freqs, values = [], []
    for tag, freq in EMI_FREQS.items():
        name = pattern.format(tag)
        if name not in figures:
            raise m.MeasureError(f"{path}: no {name}")
        freqs.append(freq)
        values.append(figures[name])
    order = np.argsort(freqs)
    return np.array(freqs)[order], np.array(values)[order]


def read_model_sweep(path):
    """The model's sweep: f (Hz), supply-induced and input-induced shift (signed uV).

    Lines starting with # are comments. The sweep must rise in frequency and span 100 kHz to 1 GHz.
    """
    path = Path(path)
    if not path.is_file():
        raise m.MeasureError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise m.MeasureError(f"{path}:{number}: not a line of numbers: {line[:60]!r}") from None
        if len(row) != 3:
            raise m.MeasureError(f"{path}:{number}: {len(row)} columns, expected f, supply, input")
        rows.append(row)
    if len(rows) < 2:
        raise m.MeasureError(f"{path}: fewer than two rows of data")
    table = np.array(rows)
    f = table[:, 0]
    if not np.all(np.isfinite(table)):
        raise m.MeasureError(f"{path}: a value that is not finite")
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise m.MeasureError(f"{path}: frequencies must be positive and rising")
    lo, hi = SWEEP_SPAN
    if f[0] > lo * (1 + 1e-6) or f[-1] < hi * (1 - 1e-6):
        raise m.MeasureError(f"{path}: the sweep spans {f[0]:g} to {f[-1]:g} Hz, "
                             f"not {lo:g} to {hi:g} Hz")
    return f, table[:, 1], table[:, 2]


def _si(word):
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumk]?)", word.strip().lower())
    if not match:
        raise m.MeasureError(f"not a number with an SI prefix: {word!r}")
    return float(match.group(1)) * SI[match.group(2)]


def cmim_area_um2(path):
    """Summed w * l (um2) of the cap_cmim instances of a SPICE file, and their count."""
    path = Path(path)
    if not path.is_file():
        raise m.MeasureError(f"{path}: no such file")
    total, count = 0.0, 0
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or not words[0].lower().startswith("x") or "cap_cmim" not in words:
            continue
        params = dict(w.lower().split("=", 1) for w in words if "=" in w)
        if "w" not in params or "l" not in params:
            raise m.MeasureError(f"{path}:{number}: a cap_cmim without w and l")
        total += _si(params["w"]) * _si(params["l"]) * 1e12
        count += 1
    return total, count


def gds_area_um2(path, layer=MIM_LAYER):
    """Merged area (um2) of one layer of a GDS file, over its top cell and all below."""
    import klayout.db as db
    path = Path(path)
    if not path.is_file():
        raise m.MeasureError(f"{path}: no such file")
    layout = db.Layout()
    layout.read(str(path))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise m.MeasureError(f"{path}: {len(tops)} top cells, expected one")
    index = layout.find_layer(*layer)
    if index is None:
        return 0.0
    region = db.Region(tops[0].begin_shapes_rec(index))
    region.merge()
    return region.area() * layout.dbu ** 2


def mim(argv):
    """Print the MIM area of each SPICE or GDS file named."""
    if not argv:
        raise m.MeasureError("name the cells (.spice) and layouts (.gds) to measure")
    for name in argv:
        if name.endswith(".gds"):
            area = gds_area_um2(name)
            print(f"mim_area_um2 {name} (layer {MIM_LAYER[0]}/{MIM_LAYER[1]}) = {area:.6g}")
        else:
            area, count = cmim_area_um2(name)
            print(f"mim_area_um2 {name} ({count} cap_cmim as simulated) = {area:.6g}")


def main(argv):
    if len(argv) < 2 or argv[1] != "mim":
        print("usage: python3 -m jujar.datasheet mim FILE.spice|FILE.gds ...", file=sys.stderr)
        return 2
    try:
        mim(argv[2:])
    except m.MeasureError as error:
        print(f"datasheet mim: cannot measure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
