"""Latch-up and wide-line space figures."""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

try:
    import klayout.db as db
except ImportError as exc:  # a missing module is a failed check, never a pass
    print(f"rules: cannot import klayout.db ({exc}); install the klayout package", flush=True)
    print("FAIL", flush=True)
    raise SystemExit(2)

# kit layer numbers, as its DRC deck reads them
ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

LU_B_UM = 20.0
LU_TOL_UM = 0.0005  # bound on the gap between found and true largest distance
SEARCH_FACTOR = 10  # spaces reported up to this many rule values


@dataclass(frozen=True)
class WideRule:
    name: str
    layer: str
    space_um: float
    width_um: float  # lines wider than this
    run_um: float  # parallel run more than this
    skip_ind: bool = False


WIDE_RULES = [
    WideRule("M1.e", "Metal1", 0.22, 0.30, 1.0),
    WideRule("M1.f", "Metal1", 0.60, 10.0, 10.0),
    *[r for n in (2, 3, 4, 5) for r in (
        WideRule(f"M{n}.e", f"Metal{n}", 0.24, 0.39, 1.0),
        WideRule(f"M{n}.f", f"Metal{n}", 0.60, 10.0, 10.0))],
    WideRule("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0, skip_ind=True),
]


class RulesError(Exception):
    """The layout cannot be read or measured."""


def load(path, top=None):
    path = Path(path)
    if not path.is_file():
        raise RulesError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except Exception as exc:  # the reader's own message says why
        raise RulesError(f"{path}: unreadable layout ({str(exc).strip()})") from None
    if top is not None:
        cell = layout.cell(top)
        if cell is None:
            raise RulesError(f"{path}: no cell named {top}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = ", ".join(c.name for c in tops) or "none"
            raise RulesError(f"{path}: {len(tops)} top cells ({names}); name one with --top")
        cell = tops[0]
    if cell.bbox().empty():
        raise RulesError(f"{path}: cell {cell.name} has no shapes")
    if all(region(layout, cell, layer).is_empty() for layer in (ACTIV, *METALS.values())):
        raise RulesError(f"{path}: cell {cell.name} has no Activ and no metal on the kit's layers")
    return layout, cell


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


# ---- LU.b ----

def lu_regions(layout, cell):
    """N+ active and contacted substrate ties, derived as in the kit's deck."""
    get = lambda layer: region(layout, cell, layer)
    activ, psd, nwell = get(ACTIV), get(PSD), get(NWELL)
    digisub = get(DIGISUB)
    digisub_gap = digisub - digisub.sized(-max(1, round(0.001 / layout.dbu)))
    pwell = db.Region(cell.bbox()) - get(PWELL_BLOCK) - nwell - digisub_gap
    nactiv = activ - (psd + get(NSD_BLOCK))
    ptap = (activ & psd) & pwell
    nact = nactiv & pwell
    ties = ptap.interacting(get(CONT) & ptap)  # a p+ island without contact ties nothing
    return nact, ties


def edge_array(edges, dbu):
    return np.array([[e.p1.x, e.p1.y, e.p2.x, e.p2.y] for e in edges], dtype=float).reshape(-1, 4) * dbu


def segment_distance(points, segs, chunk=2_000_000):
    """Euclidean distance from each point to the nearest segment, and that nearest point."""
    out = np.empty(len(points))
    near = np.empty((len(points), 2))
    a, d = segs[:, :2], segs[:, 2:] - segs[:, :2]
    dd = np.maximum((d * d).sum(axis=1), 1e-30)
    step = max(1, chunk // max(1, len(segs)))
    for i in range(0, len(points), step):
        p = points[i:i + step, None, :]
        t = np.clip(((p - a) * d).sum(axis=2) / dd, 0.0, 1.0)
        q = a + t[..., None] * d
        r2 = ((p - q) ** 2).sum(axis=2)
        k = r2.argmin(axis=1)
        rows = np.arange(len(k))
        out[i:i + step] = np.sqrt(r2[rows, k])
        near[i:i + step] = q[rows, k]
    return out, near


def inside(points, segs):
    """Even-odd test against closed boundary segments; points on a boundary may fall either way."""
    x, y = points[:, 0:1], points[:, 1:2]
    x1, y1, x2, y2 = (segs[:, j] for j in range(4))
    crosses = (y1 > y) != (y2 > y)
    with np.errstate(divide="ignore", invalid="ignore"):
        xc = x1 + (y - y1) * (x2 - x1) / (y2 - y1)
    return ((crosses & (x < xc)).sum(axis=1) % 2) == 1


def largest_distance(area_segs, tie_segs, best=(-1.0, None), tol=LU_TOL_UM):
    """Largest distance from any point of one polygon to the tie boundaries, by branch and bound.

    The distance to the ties is 1-Lipschitz, so a square of half side s centred on c holds no
    point farther than d(c) + s*sqrt(2); squares that cannot beat the best point are dropped.
    Returns (distance, point, bound): the true largest lies in [distance, bound].
    """
    best_d, best_p = best
    corners = area_segs[:, :2]
    dist, _ = segment_distance(corners, tie_segs)
    k = int(dist.argmax())
    if dist[k] > best_d:
        best_d, best_p = float(dist[k]), corners[k]
    x0, y0 = area_segs[:, [0, 2]].min(), area_segs[:, [1, 3]].min()
    x1, y1 = area_segs[:, [0, 2]].max(), area_segs[:, [1, 3]].max()
    side = max(x1 - x0, y1 - y0, 1e-3)
    half = max(side / 2 / 64, 0.25)
    nx, ny = int(math.ceil((x1 - x0) / (2 * half))), int(math.ceil((y1 - y0) / (2 * half)))
    gx = x0 + half * (2 * np.arange(max(nx, 1)) + 1)
    gy = y0 + half * (2 * np.arange(max(ny, 1)) + 1)
    centres = np.stack(np.meshgrid(gx, gy), axis=-1).reshape(-1, 2)
    bound = best_d
    while len(centres):
        reach = half * math.sqrt(2)
        d_tie, _ = segment_distance(centres, tie_segs)
        d_edge, foot = segment_distance(centres, area_segs)
        within = inside(centres, area_segs)
        meets = within | (d_edge <= reach)
        # exact candidates: centres in the area and their nearest boundary points
        cand = np.concatenate([centres[within], foot[meets & ~within]])
        if len(cand):
            d_cand, _ = segment_distance(cand, tie_segs)
            k = int(d_cand.argmax())
            if d_cand[k] > best_d:
                best_d, best_p = float(d_cand[k]), cand[k]
        upper = d_tie + reach
        alive = meets & (upper > best_d)
        bound = max(best_d, float(upper[alive].max()) if alive.any() else best_d)
        if bound - best_d <= tol:
            break
        centres = centres[alive]
        half /= 2
        offsets = np.array([[-half, -half], [half, -half], [-half, half], [half, half]])
        centres = (centres[:, None, :] + offsets[None, :, :]).reshape(-1, 2)
    return best_d, best_p, max(bound, best_d)


def measure_lu(layout, cell):
    """Largest distance (um) from N+ active outside n-well to a substrate tie, with its place."""
    dbu = layout.dbu
    nact, ties = lu_regions(layout, cell)
    result = {"areas": nact.count(), "ties": ties.count(), "largest": None, "at": None, "bound": None}
    if nact.is_empty():
        return result
    if ties.is_empty():
        result["largest"] = math.inf
        return result
    tie_segs = edge_array(ties.edges(), dbu)
    polys = []
    for poly in nact.each():
        segs = edge_array(poly.each_edge(), dbu)
        far, _ = segment_distance(segs[:, :2], tie_segs)
        polys.append((float(far.max()), segs))
    polys.sort(key=lambda item: -item[0])  # a good first best prunes the rest
    best, bound = (-1.0, None), -1.0
    for _, segs in polys:
        d, p, b = largest_distance(segs, tie_segs, best)
        best = (d, p)
        bound = max(bound, b)
    result.update(largest=best[0], at=tuple(best[1]), bound=bound)
    return result


# ---- wide-line space ----

def spaces_below(metal, wide, space, run):
    """Spaces (dbu) under space between metal and wide lines facing over a run of at least run,
    one per pair of facing edges."""
    # unshielded: shielded, a wide line's own edge hides a wide neighbour from the check
    pairs = metal.separation_check(wide, space, False, db.Metrics.Euclidian, None, run, None, False)
    found = {}
    for ep in pairs.each():
        ends = sorted(tuple(sorted([(e.p1.x, e.p1.y), (e.p2.x, e.p2.y)])) for e in (ep.first, ep.second))
        found[tuple(ends)] = ep.distance()  # both lines wide: one space, two pairs
    return found


def measure_wide(layout, cell, rule, search_factor=SEARCH_FACTOR):
    """Smallest space beside lines wider than the rule's width over a run above its run,
    searched up to search_factor times the rule's space, and the count of spaces under the rule."""
    dbu = layout.dbu
    um = lambda value: int(round(value / dbu))
    metal = region(layout, cell, METALS[rule.layer])
    source = metal - region(layout, cell, IND) if rule.skip_ind else metal
    half = um(rule.width_um / 2)
    wide = source.sized(-half).sized(half)  # keeps only parts wider than the width
    run = um(rule.run_um) + 1
    near = spaces_below(metal, wide, um(rule.space_um * search_factor), run)
    return {
        "wide": wide.count(),
        "smallest": min(near.values()) * dbu if near else None,
        "violations": len(spaces_below(metal, wide, um(rule.space_um), run)),
        "search": rule.space_um * search_factor,
    }


# ---- report ----

def check_block(path, top=None, out=print):
    """Prints a block's figures; returns True when both rules hold."""
    layout, cell = load(path, top)
    name = cell.name
    out(f"{name}: top cell of {path}, dbu {layout.dbu:g} um, "
        f"{cell.bbox().width() * layout.dbu:.2f} x {cell.bbox().height() * layout.dbu:.2f} um")
    ok = True

    out(f"{name}: LU.b, N+ active outside n-well to pSD-PWell ties ...")
    lu = measure_lu(layout, cell)
    if lu["largest"] is None:
        out(f"{name} LU.b largest_um = none (no N+ active outside n-well; {lu['ties']} ties)")
    elif math.isinf(lu["largest"]):
        out(f"{name} LU.b largest_um = inf (limit {LU_B_UM:g}; {lu['areas']} N+ areas, no contacted tie)")
        ok = False
    else:
        x, y = lu["at"]
        largest = round(lu["largest"], 3)  # the true figure lies within LU_TOL_UM above
        verdict = "ok" if largest <= LU_B_UM else "VIOLATION"
        out(f"{name} LU.b largest_um = {largest:.3f} (limit {LU_B_UM:g}) at ({x:.3f}, {y:.3f}); "
            f"{lu['areas']} N+ areas, {lu['ties']} ties: {verdict}")
        ok &= largest <= LU_B_UM

    for rule in WIDE_RULES:
        w = measure_wide(layout, cell, rule)
        figure = "none" if w["smallest"] is None else f"{w['smallest']:.3f}"
        where = f"; none within {w['search']:g} um" if w["smallest"] is None else ""
        out(f"{name} {rule.name} smallest_um = {figure} (limit {rule.space_um:g} beside {rule.layer} "
            f"wider than {rule.width_um:g} over a run above {rule.run_um:g}; {w['wide']} wide lines"
            f"{where}) violations = {w['violations']}")
        ok &= w["violations"] == 0
    out(f"{name}: {'pass' if ok else 'FAIL'}")
    return ok


def main(argv=None, out=None):
    out = out or (lambda line: print(line, flush=True))
    parser = argparse.ArgumentParser(description="LU.b and wide-line space on drawn blocks.")
    parser.add_argument("gds", nargs="+", help="block GDS files")
    parser.add_argument("--top", help="top cell, when a file has several")
    args = parser.parse_args(argv)
    ok = True
    for path in args.gds:
        out(f"rules: reading {path}")
        try:
            ok &= check_block(path, args.top, out)
        except RulesError as exc:
            out(f"rules: cannot check: {exc}")
            ok = False
        except Exception as exc:  # a crash is a failed check
            out(f"rules: cannot check {path}: {type(exc).__name__}: {exc}")
            ok = False
    out("PASS" if ok else "FAIL")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
