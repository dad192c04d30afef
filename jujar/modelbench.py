"""Model bench."""

import concurrent.futures
import json
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from jujar import measure as m
from jujar import model
from jujar import phasenet
from jujar.command import BenchError, ngspice, prepare

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
MODEL_DECKS = BENCHES / "model"
FIXTURES = BENCHES / "fixtures"

# the follower's own cells, not listed in the sign-off's netlist
OWN_CELLS = ("jujar_nwell",)
# the fixture's loads of the reference, and the level that their signal pins sit at
BIAS_LOADS = "bias_loads.spice"
LOAD_LEVEL = "level"
# the channel's bias network: its cell, the reference, and what a follower holds of its own
CHANNEL = ROOT / "cells" / "jujar_channel.spice"
CHANNEL_CELL = "jujar_channel_open"
REF_CELL = "jujar_ref"
NOT_LOADS = ("jujar_ref", "jujar_ota", "jujar_nwell")
# kit devices with a DC current, by terminal count; the rest carry none
NONLINEAR = {"sg13_lv_nmos": 4, "sg13_lv_pmos": 4, "rppd": 3, "rhigh": 3, "rsil": 3,
             "ddnwpsub": 2}
LINEAR = {"cap_cmim", "cparasitic"}
# MOS internals reached by @N...[param]
MOS_INSIDE = {"sg13_lv_nmos": "nsg13_lv_nmos", "sg13_lv_pmos": "nsg13_lv_pmos"}
# the pair's gates in the follower
PAIR_GATES = ("xota.g1", "xota.g2")

STEP_V = 2e-3                  # central-difference step
DIST_AMP = 0.05                # disturbance EMF peak, V
SWEEP = (1e5, 1e9, 10)         # disturbance sweep: from, to, points a decade
AGREE_FREQ = 1e8               # the compared frequency
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
PRINTED = re.compile(r"^\s*(\S+)\s+=\s+([-+0-9.eE]+)\s*$")

# transient of the follower at AGREE_FREQ: tolerances, then all halved for the resolution;
# trapezoidal, since gear's damping of the sine moved the shift by 7 % at 100 points a cycle
TRAN_METHOD = "trap"
TRAN_BASE = {"reltol": 1e-6, "abstol": 1e-14, "vntol": 1e-9, "chgtol": 1e-17, "ppc": 100}
TRAN_CYCLES = 2500             # record, cycles of AGREE_FREQ
TRAN_WINDOW = 200              # judged window at the end, cycles
TRAN_GAP = 500                 # an earlier window this many cycles before it, for the drift
DRIFT_REL, DRIFT_ABS = 0.03, 5e-9
LIVE_V = 0.02                  # the follower's output within this of its input at the op
RESOLUTION_MAX = 5.0           # per cent, base against halved


def say(text):
    print(f"model: {text}", file=sys.stderr, flush=True)


# ---- decks ----

def follower_text(netlist, vin_dc=None, loads=None):
    """The follower fixture with the sign-off's cells in place of its own includes, and its
    loads of the reference written out, or `loads` in their place."""
    out = []
    for line in (FIXTURES / "ota_follower.spice").read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include":
            name = Path(words[1]).stem
            if name in OWN_CELLS:
                out.append(f".include {ROOT / 'cells' / (name + '.spice')}")
            elif words[1].endswith("fixtures/refsense.spice"):
                out.append(f".include {FIXTURES / 'refsense.spice'}")
            elif words[1].endswith("fixtures/" + BIAS_LOADS):
                out += bias_loads() if loads is None else loads
            elif words[1].startswith("../../cells/"):
                continue
            else:
                raise BenchError(f"ota_follower.spice: include not understood: {line!r}")
            continue
        if vin_dc is not None and line.startswith(".param"):
            line = re.sub(r"vin_dc=[^ ]+", f"vin_dc={vin_dc:.9g}", line)
        out.append(line)
    return out


def bias_loads():
    """The fixture's loads of the reference, written out so that the model counts their
    devices."""
    lines = (FIXTURES / BIAS_LOADS).read_text().splitlines()
    for line in lines:
        if line.split() and line.split()[0].lower() == ".include":
            raise BenchError(f"{BIAS_LOADS}: an include inside the loads: {line!r}")
    return lines


def channel_loads(text, ref_text, name="jujar_channel.spice"):
    """The channel's loads of its reference, as a follower's lines: every instance of the
    channel's cell, other than the reference, the OTA and its well, that reaches the
    reference's vbp or vbn, with those nets as vbp and vbn, the supplies as vdd and 0, and
    every other pin at the load level."""
    subckts = phasenet.parse_subckts(text, name)
    if CHANNEL_CELL not in subckts:
        raise BenchError(f"{name}: no .subckt {CHANNEL_CELL}")
    ref = phasenet.parse_subckts(ref_text, REF_CELL)
    if REF_CELL not in ref:
        raise BenchError(f"no .subckt {REF_CELL}")
    ref_ports = ref[REF_CELL][0]
    ports, _, body = subckts[CHANNEL_CELL]
    if "vdd" not in ports or "vss" not in ports:
        raise BenchError(f"{CHANNEL_CELL}: no vdd or vss port")
    elements = [phasenet.split_element(line, name, number) for number, line in body]
    refs = [e for e in elements if e[2] == REF_CELL]
    if len(refs) != 1:
        raise BenchError(f"{CHANNEL_CELL}: {len(refs)} instances of {REF_CELL}, not one")
    if len(refs[0][1]) != len(ref_ports):
        raise BenchError(f"{refs[0][0]}: {len(refs[0][1])} nodes for the {len(ref_ports)} "
                         f"ports of {REF_CELL}")
    at = dict(zip(ref_ports, refs[0][1]))
    if "vbp" not in at or "vbn" not in at:
        raise BenchError(f"{REF_CELL}: no vbp or vbn port")
    nets = {at["vbp"]: "vbp", at["vbn"]: "vbn", "vdd": "vdd", "vss": "0"}
    nets.update({g: "0" for g in phasenet.GROUND})
    lines = []
    for inst, nodes, model_name, params in elements:
        if inst[0] != "x" or model_name in NOT_LOADS:
            continue
        if at["vbp"] not in nodes and at["vbn"] not in nodes:
            continue
        mapped = [nets.get(n, LOAD_LEVEL) for n in nodes]
        lines.append(" ".join([inst, *mapped, model_name, *params]))
    if not lines:
        raise BenchError(f"{CHANNEL_CELL}: no load on {at['vbp']} or {at['vbn']}")
    return lines


def element_lines(lines):
    """Sorted element lines, comments dropped, words lowercased and single-spaced."""
    return sorted(" ".join(line.lower().split()) for line in lines
                  if line.strip() and not line.strip().startswith("*"))


def block_deck(deck, header, netlist, vin_dc=None):
    """A deck of benches/model with the sign-off's header and netlist for its includes."""
    lines = deck.read_text().splitlines()
    out = [lines[0], f".include {header}", f".include {netlist}"]
    for line in lines[1:]:
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include":
            path = words[1]
            name = Path(path).stem
            if path == "../fixtures/ota_follower.spice":
                out += follower_text(netlist, vin_dc)
            elif path.startswith("../../cells/"):
                if name in OWN_CELLS:
                    out.append(f".include {ROOT / 'cells' / (name + '.spice')}")
            elif path.startswith("../fixtures/"):
                out.append(f".include {FIXTURES / Path(path).name}")
            elif "/" not in path:
                out.append(line)
            else:
                raise BenchError(f"{deck}: include not understood: {line!r}")
            continue
        out.append(line)
    return out


def live_control(what):
    """Control lines after the follower's op: ngspice quits 1 unless the output sits at the
    input's level and the reference's current lies inside its window."""
    return ["let live_dv = abs(v(out) - v(level))",
            "let live_i = 1e9 * i(vrefsense)",
            "let live = 0",
            f"if live_dv < {LIVE_V:g}",
            "  if live_i > v(refsense_lo)",
            "    if live_i < v(refsense_hi)",
            "      let live = 1",
            "    end",
            "  end",
            "end",
            "if live < 1",
            f"  echo \"{what}: the follower is dead or out of window at the op\"",
            "  quit 1",
            "end"]


def top_instances(lines):
    """[(name, nodes, subckt, params)] of the X lines outside any .subckt."""
    inside = False
    found = []
    for number, line in phasenet.logical_lines("\n".join(lines), "follower"):
        head = line.split()[0].lower()
        if head == ".subckt":
            inside = True
        elif head == ".ends":
            inside = False
        elif not inside and head[0] == "x":
            found.append(phasenet.split_element(line, "follower", number))
    return found


def follower_devices(netlist, follower_lines):
    """Every kit device of the follower with a DC current: (flat name, nodes, model, params)."""
    texts = [Path(netlist).read_text()] + [(ROOT / "cells" / f"{c}.spice").read_text()
                                           for c in OWN_CELLS]
    subckts = {}
    for text in texts:
        subckts.update(phasenet.parse_subckts(text))
    devices = []
    for name, nodes, sub, params in top_instances(follower_lines):
        nodes = ["0" if n in phasenet.GROUND else n for n in nodes]
        if sub in subckts:
            leaves = phasenet.flatten(subckts, sub, name, nodes)
        else:
            leaves = [(name, nodes, sub, params)]
        for leaf in leaves:
            flat, lnodes, lmodel, lparams = leaf
            kind = flat.split(".")[-1][0]
            if kind in ("r", "c") or lmodel in LINEAR:
                continue
            if lmodel not in NONLINEAR:
                raise BenchError(f"{flat}: device {lmodel} is neither known to carry no DC "
                                 "current nor handled")
            if len(lnodes) != NONLINEAR[lmodel]:
                raise BenchError(f"{flat}: {len(lnodes)} nodes for {lmodel}")
            if len(set(lnodes)) == 1:
                continue
            devices.append((flat, lnodes, lmodel, lparams))
    return devices


def node_list(devices):
    nodes = []
    for _, lnodes, _, _ in devices:
        for n in lnodes:
            if n != "0" and n not in nodes:
                nodes.append(n)
    return nodes


def phasor_control(nodes, freqs):
    """Op, then an .ac of each case at the sweep; node voltages and phasors written out."""
    lines = ["* op voltages"]
    lines += [f"print v({n})" for n in nodes]
    f0, f1, per = freqs
    for case, source in (("supply", "vsup"), ("input", "vin")):
        lines.append(f"* {case} case")
        lines.append(f"alter {source} acmag = {DIST_AMP}")
        lines.append(f"ac dec {per} {f0:g} {f1:g}")
        lines.append(f"wrdata phasors_{case}.txt " + " ".join(f"v({n})" for n in nodes))
        lines.append(f"alter {source} acmag = 0")
    return lines


def curvature_deck(header, devices, op):
    """Each device alone, every terminal on its own source at the op, over the stencil."""
    lines = ["JUJAR model: device curvature", f".include {header}"]
    for k, (flat, lnodes, lmodel, lparams) in enumerate(devices):
        lines.append(f"* {flat}")
        for j, n in enumerate(lnodes):
            lines.append(f"vc{k}_{j} c{k}_{j} 0 dc {op.get(n, 0.0):.12g}")
        lines.append(f"xc{k} " + " ".join(f"c{k}_{j}" for j in range(len(lnodes)))
                     + f" {lmodel} " + " ".join(lparams))
    lines.append(".option reltol=1e-6")
    lines.append(".control")
    points = model.stencil(3)
    for p, offsets in enumerate(points):
        lines.append(f"* point {p}")
        for k, (flat, lnodes, _, _) in enumerate(devices):
            for j, n in enumerate(lnodes[:-1]):
                lines.append(f"alter vc{k}_{j} dc = {op.get(n, 0.0) + offsets[j] * STEP_V:.12g}")
        lines.append("op")
        lines.append(f"echo \"point {p}\"")
        for k, (_, lnodes, _, _) in enumerate(devices):
            for j in range(len(lnodes)):
                lines.append(f"print i(vc{k}_{j})")
    lines += [".endc", ".end"]
    return lines, points


def transfer_control(nodes):
    """A unit current into each node in turn; the output's DC response."""
    lines = []
    for i, n in enumerate(nodes):
        lines.append(f"alter iinj{i} acmag = 1")
        lines.append("ac lin 1 1m 1m")
        lines.append("let tr = real(v(out))")
        lines.append(f"echo \"transfer {i} $&tr\"")
        lines.append(f"alter iinj{i} acmag = 0")
        lines.append("destroy")
    return lines


def electrode():
    """The lead's series resistance and its shunt capacitance, from the electrode fixture."""
    subckts = phasenet.parse_subckts((FIXTURES / "electrode.spice").read_text(), "electrode.spice")
    if "jujar_lead" not in subckts:
        raise BenchError("electrode.spice has no jujar_lead")
    found = {}
    for number, line in subckts["jujar_lead"][2]:
        words = line.split()
        if words[0][0].lower() in "rc" and len(words) == 4:
            found[words[0][0].lower()] = phasenet.number(words[3])
    if set(found) != {"r", "c"}:
        raise BenchError("jujar_lead: not one resistor and one capacitor")
    return found


# ---- runs ----

def figures(text, names):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    missing = [n for n in names if n not in found]
    if missing:
        raise BenchError(f"no {missing[0]} in the run's output")
    return found


def printed(text):
    """{name: value} of ngspice's `print` lines."""
    found = {}
    for line in text.splitlines():
        match = PRINTED.match(line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    return found


def read_complex(path, count):
    """Scale and `count` complex vectors of an ac wrdata file."""
    table = m.read_columns(path)
    if table.shape[1] != 3 * count:
        raise BenchError(f"{path}: {table.shape[1]} columns for {count} complex vectors")
    freqs = table[:, 0]
    values = table[:, 1::3] + 1j * table[:, 2::3]
    return freqs, values


def tran_options(scale):
    o = {k: v * scale for k, v in TRAN_BASE.items() if k != "ppc"}
    return " ".join(f"{k}={v:g}" for k, v in o.items()), TRAN_BASE["ppc"] / scale


def tran_deck(header, netlist, amp, scale, tag, loads=None):
    per = 1 / AGREE_FREQ
    opts, ppc = tran_options(scale)
    tmx = per / ppc
    tstop = TRAN_CYCLES * per
    lines = ["JUJAR model: follower transient", f".include {header}", f".include {netlist}"]
    lines += follower_text(netlist, loads=loads)
    lines += ["vfb out fb dc 0", f".option {opts} method={TRAN_METHOD}", ".control", "op"]
    lines += live_control(tag)
    lines += ["let vddv = v(vsup_src)", "set vddv = \"$&vddv\"",
              f"alter @vsup[sin] = [ $vddv {amp:g} {AGREE_FREQ:g} 0 ]",
              "save out",
              f"tran {tmx:.6g} {tstop:.6g} 0 {tmx:.6g}",
              "let tend = time[length(time)-1]",
              f"if tend < {0.999999 * tstop:.9g}",
              "  echo \"the run stopped early\"",
              "  quit 1",
              "end",
              f"wrdata {tag}.txt v(out)", ".endc", ".end"]
    return lines


def tran_shift(where, base_tag):
    """Signed shift (V) of the loud run against the quiet one, and its drift between windows."""
    quiet = m.read_columns(where / f"{base_tag}_q.txt", ncols=2)
    loud = m.read_columns(where / f"{base_tag}_a.txt", ncols=2)
    per = 1 / AGREE_FREQ
    end = min(quiet[-1, 0], loud[-1, 0])
    start2 = math.floor(end / per + 1e-6) * per - TRAN_WINDOW * per
    start1 = start2 - TRAN_GAP * per
    moved = [m.cycle_mean(loud[:, 0], loud[:, 1], AGREE_FREQ, s, TRAN_WINDOW)
             - m.cycle_mean(quiet[:, 0], quiet[:, 1], AGREE_FREQ, s, TRAN_WINDOW)
             for s in (start1, start2)]
    return moved[1], moved[1] - moved[0]


def resolution_pct(base, fine):
    """Move of the figure from the base tolerances to the halved ones, per cent of the latter."""
    if fine == 0:
        raise BenchError("the halved run's shift is zero: no resolution to state")
    return 100 * abs(fine - base) / abs(fine)


def agree_pct(model_v, tran_v):
    """Signed model shift against the signed transistor shift, per cent of the latter."""
    if tran_v == 0:
        raise BenchError("the transistor shift is zero: no agreement to state")
    return 100 * abs(model_v - tran_v) / abs(tran_v)


def run(env):
    where, header, netlist, run_env = prepare(env, ["set numdgt=12"])
    temp_c = float(env.get("SIGNOFF_TEMP", "27"))
    lead = electrode()

    # transistor transients, beside the model's runs; a third pair, whose reference carries
    # the loads that the channel gives it, runs only where the fixture's loads differ
    loads = channel_loads(CHANNEL.read_text(), (ROOT / "cells" / f"{REF_CELL}.spice").read_text())
    runs = [(1.0, "base", None), (0.5, "fine", None)]
    if element_lines(loads) == element_lines(bias_loads()):
        say("the fixture's loads of the reference are the channel's: its base transient is the "
            "channel-loaded follower's")
    else:
        say("the fixture's loads of the reference are not the channel's: the channel-loaded "
            "follower runs apart")
        runs.append((1.0, "chan", loads))
    pool = concurrent.futures.ThreadPoolExecutor(max_workers=4)
    trans = {}
    for scale, name, with_loads in runs:
        for amp, kind in ((0.0, "q"), (DIST_AMP, "a")):
            tag = f"tran_{name}_{kind}"
            (where / f"{tag}.sp").write_text(
                "\n".join(tran_deck(header, netlist, amp, scale, tag, with_loads)) + "\n")
            trans[tag] = pool.submit(ngspice, f"{tag}.sp", where, run_env)
    say(f"{len(trans)} follower transients at 100 MHz started")

    # block runs
    say("pseudo-resistor block")
    (where / "pr.sp").write_text("\n".join(block_deck(MODEL_DECKS / "pr.sp", header, netlist)) + "\n")
    pr = figures(ngspice("pr.sp", where, run_env), ["vnode_v", "inode_a", "inm_a", "r_pr_ohm", "live"])
    say("capacitor block")
    (where / "caps.sp").write_text("\n".join(block_deck(MODEL_DECKS / "caps.sp", header, netlist)) + "\n")
    caps = figures(ngspice("caps.sp", where, run_env), ["cin_f", "cf_f"])

    follower = follower_text(netlist)
    devices = follower_devices(netlist, follower)
    nodes = node_list(devices)
    pair = [d for d in devices if d[2] in MOS_INSIDE and d[1][1] in PAIR_GATES]
    if len(pair) != 2:
        raise BenchError(f"{len(pair)} input devices found on {', '.join(PAIR_GATES)}, not two")
    parts = ["igs", "igd", "igcs", "igcd", "igb"]
    gate_lines = []
    for flat, _, lmodel, _ in pair:
        inside = f"@n.{flat}.{MOS_INSIDE[lmodel]}"
        gate_lines += [f"print {inside}[{p}]" for p in parts] + [f"print {inside}[cgg]"]
    (where / "gate_parts.spice").write_text("\n".join(gate_lines) + "\n")
    say(f"OTA block at the summing node's level, {pr['vnode_v']:.4f} V")
    (where / "ota.sp").write_text(
        "\n".join(block_deck(MODEL_DECKS / "ota.sp", header, netlist, pr["vnode_v"])) + "\n")
    ota_out = ngspice("ota.sp", where, run_env)
    values = printed(ota_out)
    i_shot = 0.0
    cgg = 0.0
    for flat, _, lmodel, _ in pair:
        inside = f"@n.{flat}.{MOS_INSIDE[lmodel]}"
        try:
            p = {k: values[f"{inside}[{k}]".lower()] for k in parts + ["cgg"]}
        except KeyError as missing:
            raise BenchError(f"ota.log: no {missing}") from None
        # igs and igd carry the channel parts igcs and igcd inside
        i_shot += (abs(p["igs"] - p["igcs"]) + abs(p["igd"] - p["igcd"]) + abs(p["igcs"])
                   + abs(p["igcd"]) + abs(p["igb"]))
        cgg = max(cgg, p["cgg"])
    f_ota, a = read_complex(where / "ota_gain.txt", 1)
    noise = m.read_columns(where / "ota_noise.txt", ncols=2)
    if len(noise) != len(f_ota) or not np.allclose(noise[:, 0], f_ota, rtol=1e-9):
        raise BenchError("the OTA's gain and noise are not on one frequency grid")

    say(f"follower phasors, {len(devices)} devices on {len(nodes)} nodes")
    lines = ["JUJAR model: follower phasors", f".include {header}", f".include {netlist}"]
    lines += follower
    lines += ["vfb out fb dc 0", ".control", "op"] + live_control("phasors")
    lines += phasor_control(nodes, SWEEP) + [".endc", ".end"]
    (where / "phasors.sp").write_text("\n".join(lines) + "\n")
    op_all = printed(ngspice("phasors.sp", where, run_env))
    op = {}
    for n in nodes:
        if f"v({n})" not in op_all:
            raise BenchError(f"phasors.log: no op voltage of {n}")
        op[n] = op_all[f"v({n})"]
    cases = {}
    dist_f = None
    for case in ("supply", "input"):
        fr, ph = read_complex(where / f"phasors_{case}.txt", len(nodes))
        dist_f = fr
        cases[case] = {n: [x for v in ph[:, i] for x in (v.real, v.imag)]
                       for i, n in enumerate(nodes)}

    say("device curvatures about the op")
    deck, points = curvature_deck(header, devices, op)
    (where / "curvature.sp").write_text("\n".join(deck) + "\n")
    out = ngspice("curvature.sp", where, run_env)
    blocks = out.split('point ')
    currents = {}
    for block in blocks[1:]:
        head, _, rest = block.partition("\n")
        p = int(head.strip().strip('"'))
        currents[p] = printed(rest)
    if sorted(currents) != list(range(len(points))):
        raise BenchError("curvature.log: not every stencil point ran")
    device_params = []
    for k, (flat, lnodes, lmodel, _) in enumerate(devices):
        mdim = len(lnodes) - 1
        sub = [pt for pt in points if all(x == 0 for x in pt[mdim:])]
        hessians = []
        for j in range(len(lnodes)):
            key = f"i(vc{k}_{j})"
            at = {}
            for pt in sub:
                value = currents[points.index(pt)].get(key)
                if value is None:
                    raise BenchError(f"curvature.log: no {key} at point {pt}")
                # the device draws from the node what its source delivers
                at[pt[:mdim]] = -value
            hessians.append(model.hessian(at, STEP_V).tolist())
        device_params.append({"name": flat, "model": lmodel, "nodes": lnodes,
                              "hessians": hessians})

    say("DC transfer from each node to the output")
    lines = ["JUJAR model: DC transfer", f".include {header}", f".include {netlist}"]
    lines += follower
    lines += ["vfb out fb dc 0"]
    lines += [f"iinj{i} 0 {n} dc 0 ac 0" for i, n in enumerate(nodes)]
    lines += [".control", "op"] + live_control("transfer") + transfer_control(nodes)
    lines += [".endc", ".end"]
    (where / "transfer.sp").write_text("\n".join(lines) + "\n")
    out = ngspice("transfer.sp", where, run_env)
    transfer = {}
    for line in out.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "transfer":
            transfer[nodes[int(words[1])]] = float(words[2])
    if len(transfer) != len(nodes):
        raise BenchError(f"transfer.log: {len(transfer)} transfers for {len(nodes)} nodes")

    params = {
        "corner": env.get("SIGNOFF_CORNER", "?"),
        "freq_hz": f_ota.tolist(),
        "ota_gain_re": a[:, 0].real.tolist(),
        "ota_gain_im": a[:, 0].imag.tolist(),
        "ota_noise_v2hz": (noise[:, 1] ** 2).tolist(),
        "cin_f": caps["cin_f"],
        "cf_f": caps["cf_f"],
        "cp_f": cgg,
        "r_pr_ohm": pr["r_pr_ohm"],
        "i_shot_sum_a": i_shot + abs(pr["inode_a"]) + abs(pr["inm_a"]),
        "r_electrode_ohm": lead["r"],
        "c_electrode_f": lead["c"],
        "temp_c": temp_c,
        "dist_freq_hz": dist_f.tolist(),
        "cases": cases,
        "devices": device_params,
        "transfer_ohm": transfer,
    }
    (where / "model_params.json").write_text(json.dumps(params))
    return params, trans, pool


def evaluate(where, params):
    params = model.load_params(where / "model_params.json")
    ch = model.channel(params)
    f, supply = model.shift_sweep(params, "supply")
    _, inp = model.shift_sweep(params, "input")
    with open(where / "model_sweep.txt", "w") as out:
        out.write("# model sweep of the follower's rectified shift, 50 mV peak through 50 ohm "
                  "(generated by python3 -m jujar.modelbench)\n")
        out.write("# f_hz supply_shift_uv input_shift_uv\n")
        for row in zip(f, supply, inp):
            out.write(f"{row[0]:.6g} {row[1] * 1e6:.6g} {row[2] * 1e6:.6g}\n")
    k = int(np.argmin(np.abs(f - AGREE_FREQ)))
    if abs(f[k] / AGREE_FREQ - 1) > 1e-6:
        raise BenchError(f"the sweep has no point at {AGREE_FREQ:g} Hz")
    return ch, supply[k], f, supply, inp


def main(argv):
    env = os.environ
    pool = None
    try:
        params, trans, pool = run(env)
        where = Path(env["SIGNOFF_DIR"])
        ch, model_shift, f, supply, inp = evaluate(where, params)
        for tag, job in trans.items():
            say(f"waiting for {tag}")
            job.result()
        base, base_drift = tran_shift(where, "tran_base")
        fine, fine_drift = tran_shift(where, "tran_fine")
        apart = "tran_chan_a" in trans
        chan_tag = "tran_chan" if apart else "tran_base"
        chan, chan_drift = tran_shift(where, chan_tag)
        for name, shift, drift in (("base", base, base_drift), ("fine", fine, fine_drift),
                                   ("channel-loaded", chan, chan_drift)):
            if abs(drift) > max(DRIFT_REL * abs(shift), DRIFT_ABS):
                raise BenchError(f"the {name} transient's shift moved {drift * 1e6:.3g} uV between "
                                 f"windows {TRAN_GAP} cycles apart: not settled")
        res = resolution_pct(base, fine)
        agree = agree_pct(model_shift, fine)
        agree_chan = agree_pct(model_shift, chan)
    except (BenchError, model.ModelError, m.MeasureError, phasenet.NetlistError) as error:
        print(f"model: FAILED: {error}", file=sys.stderr, flush=True)
        return 1
    finally:
        if pool is not None:
            pool.shutdown(wait=True)
    out = {
        "gain_db": ch["gain_db"],
        "f_low_hz": ch["f_low_hz"],
        "f_high_hz": ch["f_high_hz"],
        "noise_uvrms": ch["noise_vrms"] * 1e6,
        "model_shift_supply_100meg_uv": model_shift * 1e6,
        "tran_shift_base_uv": base * 1e6,
        "tran_shift_fine_uv": fine * 1e6,
        "tran_drift_fine_uv": fine_drift * 1e6,
        "resolution_pct": res,
        "agree_pct": agree,
        "channel_follower_apart": 1 if apart else 0,
        "tran_shift_channel_uv": chan * 1e6,
        "agree_channel_pct": agree_chan,
    }
    for name, value in out.items():
        print(f"{name} = {value:.6g}", flush=True)
    if res >= RESOLUTION_MAX:
        print(f"model: FAILED: halving the tolerances moved the transistor shift by {res:.3g} %, "
              f"not under {RESOLUTION_MAX:g} %", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
