"""Command bench runs."""

import subprocess
from pathlib import Path

KIT = "ihp-sg13g2"
ENV_KEYS = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")


class BenchError(Exception):
    pass


def prepare(env, spiceinit_extra=()):
    """Run folder, header and netlist of a signoff command bench, with the kit's .spiceinit
    written into the folder (one thread a run); returns them with the run's environment."""
    for key in ENV_KEYS:
        if not env.get(key):
            raise BenchError(f"{key} is not set (run as signoff's command bench)")
    where = Path(env["SIGNOFF_DIR"])
    header, netlist = Path(env["SIGNOFF_HEADER"]), Path(env["SIGNOFF_NETLIST"])
    for path in (header, netlist):
        if not path.is_file():
            raise BenchError(f"{path} is missing")
    kit = Path(env.get("PDK_ROOT", "")) / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    if not kit.is_file():
        raise BenchError(f"the kit's .spiceinit is not at {kit} (PDK_ROOT)")
    lines = ["", "set num_threads=1", *spiceinit_extra]
    (where / ".spiceinit").write_text(kit.read_text() + "\n".join(lines) + "\n")
    return where, header, netlist, dict(env, PDK=KIT)


def ngspice(deck, where, env, log_name=None):
    """ngspice -b DECK in the folder; its output, also kept in the log. A non-zero exit fails."""
    log = where / (log_name or Path(deck).stem + ".log")
    done = subprocess.run(["ngspice", "-b", deck], cwd=where, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True, env=env)
    log.write_text(done.stdout)
    if done.returncode != 0:
        raise BenchError(f"ngspice {deck} ended with {done.returncode}; see {log}")
    return done.stdout
