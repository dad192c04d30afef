"""EMI shift resolution check."""

import math
import sys

REL, ABS_UV = 0.05, 2.0     # allowed move


class ResolutionError(Exception):
    pass


def read_figures(path):
    figures = {}
    try:
        text = open(path).read()
    except OSError as error:
        raise ResolutionError(f"{path}: {error.strerror}") from error
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        name, sep, value = line.partition(" = ")
        try:
            figures[name.strip()] = float(value)
        except ValueError:
            sep = ""
        if not sep or not math.isfinite(figures.get(name.strip(), math.nan)):
            raise ResolutionError(f"{path}:{number}: not a figure: {line!r}")
    return figures


def compare(base, fine):
    """Rows (name, base, fine, moved, allowed, ok) for every signed shift, in the base's order."""
    names = [n for n in base if n.startswith("shift_") and n.endswith("_signed_uv")]
    if not names:
        raise ResolutionError("the base run has no signed shift")
    rows = []
    for name in names:
        if name not in fine:
            raise ResolutionError(f"the fine run has no {name}")
        moved = abs(fine[name] - base[name])
        allowed = max(REL * abs(base[name]), ABS_UV)
        rows.append((name, base[name], fine[name], moved, allowed, moved <= allowed))
    extra = [n for n in fine if n.startswith("shift_") and n.endswith("_signed_uv") and n not in base]
    if extra:
        raise ResolutionError(f"the base run has no {extra[0]}")
    return rows


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m jujar.resolution BASE.txt FINE.txt", file=sys.stderr)
        return 2
    try:
        rows = compare(read_figures(argv[1]), read_figures(argv[2]))
    except ResolutionError as error:
        print(f"resolution: cannot compare: {error}", file=sys.stderr)
        return 1
    for name, b, f, moved, allowed, ok in rows:
        print(f"{name}: {b:.4g} -> {f:.4g} uV, moved {moved:.3g} uV, allowed {allowed:.3g} uV: "
              f"{'holds' if ok else 'MOVED TOO FAR'}")
    return 0 if all(row[-1] for row in rows) else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
