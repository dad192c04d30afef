"""Channel baseline under a supply disturbance."""

import os
import re
import shutil
import sys
from pathlib import Path

from jujar import phasenet
from jujar.command import BenchError, ngspice, prepare

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "baseline.sp"
FIXTURES = ROOT / "benches" / "fixtures"
# the level above and the well junction: not listed cells, so not in signoff's netlist
OWN_CELLS = ("jujar_nwell", "jujar_channel")
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


def say(text):
    print(f"baseline: {text}", file=sys.stderr, flush=True)


def deck_lines(deck, header, netlist):
    """The bench deck with the sign-off's header and netlist in place of the listed cells."""
    lines = deck.read_text().splitlines()
    if not lines:
        raise BenchError(f"{deck} is empty")
    out = [lines[0], f".include {header}", f".include {netlist}"]
    for line in lines[1:]:
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include":
            path = words[1]
            if path.startswith("../cells/"):
                name = Path(path).stem
                if name in OWN_CELLS:
                    out.append(f".include {ROOT / 'cells' / (name + '.spice')}")
                continue
            if path.startswith("fixtures/"):
                out.append(f".include {Path(path).name}")
                continue
            raise BenchError(f"{deck}: include not understood: {line!r}")
        out.append(line)
    return out


def run(env):
    if not DECK.is_file():
        raise BenchError(f"{DECK} is missing")
    where, header, netlist, run_env = prepare(env)

    for fixture in FIXTURES.glob("*.spice"):
        shutil.copy(fixture, where / fixture.name)
    say("phase copies of the channel as simulated")
    cells = [netlist] + [ROOT / "cells" / f"{name}.spice" for name in OWN_CELLS]
    c = phasenet.CHANNEL
    try:
        _, summary = phasenet.write(str(where / "phase"), [str(p) for p in cells], c["top"],
                                    c["count"], c["cell"], linear=c["linear"], kinds=c["kinds"],
                                    gates=c["gates"], merge=c["merge"])
    except phasenet.NetlistError as error:
        raise BenchError(str(error)) from error
    say(summary)
    (where / "run.sp").write_text("\n".join(deck_lines(DECK, header, netlist)) + "\n")

    say("ngspice run.sp")
    output = ngspice("run.sp", where, run_env)
    figures = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = match.group(2)
    if "shift_max_uv" not in figures:
        raise BenchError(f"no shift_max_uv in {where / 'run.log'}")
    return figures


def main(argv):
    try:
        figures = run(os.environ)
    except BenchError as error:
        print(f"baseline: FAILED: {error}", file=sys.stderr, flush=True)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
