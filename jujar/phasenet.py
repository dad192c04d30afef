"""Phase-averaged DC network."""

import math
import re
import sys

GROUND = {"0", "gnd"}
TWO_TERMINAL = {"r": 2, "c": 2, "l": 2, "d": 2}
MOS = 4


class NetlistError(Exception):
    pass


def logical_lines(text, name):
    """Lines with continuations joined and comments dropped, each with its line number."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split(";", 1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError(f"{name}:{number}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:].strip())
            continue
        lines.append((number, stripped))
    return lines


def parse_subckts(text, name="netlist"):
    """{subckt: (ports, {param: value}, [(number, element line)])} of every .subckt in text."""
    subckts = {}
    current = None
    for number, line in logical_lines(text, name):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if current is not None:
                raise NetlistError(f"{name}:{number}: .subckt inside .subckt {current}")
            if len(words) < 2:
                raise NetlistError(f"{name}:{number}: .subckt without a name")
            current = words[1].lower()
            ports = [w.lower() for w in words[2:] if "=" not in w]
            params = dict(split_param(w, name, number) for w in words[2:] if "=" in w)
            subckts[current] = (ports, params, [])
        elif head == ".ends":
            if current is None:
                raise NetlistError(f"{name}:{number}: .ends without .subckt")
            current = None
        elif head == ".param":
            if current is None:
                continue
            text_params = " ".join(words[1:]).replace(" = ", "=")
            for word in text_params.split():
                key, value = split_param(word, name, number)
                subckts[current][1][key] = value
        elif head.startswith("."):
            if current is not None:
                raise NetlistError(f"{name}:{number}: {words[0]} inside .subckt {current}")
        elif current is not None:
            subckts[current][2].append((number, line))
    if current is not None:
        raise NetlistError(f"{name}: .subckt {current} has no .ends")
    return subckts


def split_param(word, name, number):
    key, sep, value = word.partition("=")
    if not sep or not key or not value:
        raise NetlistError(f"{name}:{number}: not a parameter: {word!r}")
    return key.lower(), value


def split_element(line, name, number):
    """(instance, nodes, model or value, [params]) of one element line."""
    words = line.replace(" = ", "=").split()
    kind = words[0][0].lower()
    plain = [w for w in words[1:] if "=" not in w]
    params = [w for w in words[1:] if "=" in w]
    if kind == "x":
        if len(plain) < 2:
            raise NetlistError(f"{name}:{number}: instance without nodes: {line!r}")
        return words[0].lower(), [n.lower() for n in plain[:-1]], plain[-1].lower(), params
    if kind == "m":
        count = MOS
    elif kind in TWO_TERMINAL:
        count = TWO_TERMINAL[kind]
    else:
        raise NetlistError(f"{name}:{number}: element kind {kind!r} not handled: {line!r}")
    if len(plain) < count + 1:
        raise NetlistError(f"{name}:{number}: too few fields: {line!r}")
    return words[0].lower(), [n.lower() for n in plain[:count]], plain[count], params


def flatten(subckts, top, instance, nodes):
    """Primitive elements of subckt top placed as instance on nodes, in ngspice's flat names.

    Returns [(name, [flat nodes], model or value, [params])]; ports take the given nodes, inner
    nodes become instance.node, and an instance of a subckt not in subckts is a primitive.
    """
    if top not in subckts:
        raise NetlistError(f"no .subckt {top}")
    ports, local, body = subckts[top]
    if len(nodes) != len(ports):
        raise NetlistError(f"{instance}: {len(nodes)} nodes for the {len(ports)} ports of {top}")
    where = dict(zip(ports, nodes))

    def node(n):
        if n in GROUND:
            return "0"
        return where.get(n, f"{instance}.{n}")

    flat = []
    for number, line in body:
        name, element_nodes, model, params = split_element(line, top, number)
        mapped = [node(n) for n in element_nodes]
        params = [substitute(p, local) for p in params]
        if name[0] == "x" and model in subckts:
            flat += flatten(subckts, model, f"{instance}.{name}", mapped)
        else:
            flat.append((f"{instance}.{name}", mapped, model, params))
    return flat


def substitute(param, local):
    key, _, value = param.partition("=")
    return f"{key}={local.get(value.lower(), value)}"


def mangle(flat_name):
    return "ph_" + flat_name.replace(".", "_")


def flat_nodes(elements):
    seen = []
    for _, nodes, _, _ in elements:
        for n in nodes:
            if n != "0" and n not in seen:
                seen.append(n)
    names = [mangle(n) for n in seen]
    if len(set(names)) != len(names):
        raise NetlistError("two flat nodes mangle to one name")
    return seen


def phases(count):
    if count < 3:
        raise NetlistError(f"{count} phases cannot hold a second-order term")
    return [(math.cos(2 * math.pi * k / count), math.sin(2 * math.pi * k / count))
            for k in range(count)]


SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15}
AREAS = ("as", "ad", "ps", "pd")


def number(text):
    """A SPICE number: 1.9p, 20.68u, 1.28895m (milli), 2meg."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*",
                         text.strip().lower())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def merged(lines):
    """Parallel instances of one model and size on the same nodes as one with m.

    The instances differ only in their junction areas and perimeters, to which the model's
    currents are proportional, so one instance with m = N and the mean areas carries their sum.
    An instance whose nodes are all one node carries nothing and is dropped.
    """
    groups = {}
    for label, local, model, params in lines:
        if len(set(local)) == 1 and label[0] == "x":
            continue
        fixed = tuple(sorted(p for p in params if p.split("=")[0].lower() not in AREAS + ("m",)))
        key = (tuple(local), model, fixed) if label[0] == "x" else (label,)
        groups.setdefault(key, []).append((label, local, model, params))
    out = []
    for group in groups.values():
        label, local, model, params = group[0]
        if len(group) == 1:
            out.append(" ".join([label] + list(local) + [model] + params))
            continue
        values = {}
        mult = 0.0
        for _, _, _, ps in group:
            given = {p.split("=")[0].lower(): p.split("=", 1)[1] for p in ps}
            m = number(given.get("m", "1"))
            mult += m
            for key in AREAS:
                values[key] = values.get(key, 0.0) + m * number(given.get(key, "0"))
        fixed = [p for p in params if p.split("=")[0].lower() not in AREAS + ("m",)]
        areas = [f"{key}={values[key] / mult:.6g}" for key in AREAS if values[key] > 0]
        out.append(" ".join([label] + list(local) + [model] + fixed + areas + [f"m={mult:g}"]))
    return out


def network(elements, count, cell, linear=(), apart=(), kinds=(), merge=False):
    """The averaged network: the flat cell, its copies on held common nodes, and the injections.

    Over a period of a periodic steady state every charge returns, so a node's mean current is
    the mean of the static currents alone: copy k sits at the DC level plus phase k of the phasor.

    Elements whose model is in linear, or whose kind letter is in kinds (r, c: an extracted
    netlist's plain elements), stay out of the copies: a linear element's mean current is its
    current at rest, which cancels between the held runs. Elements named in apart (flat names)
    stay out too; their rectified currents are left to another bench. With merge, parallel
    instances are one (merged).
    """
    nodes = flat_nodes(elements)
    index = {n: i for i, n in enumerate(nodes)}
    out = [f".subckt {cell} " + " ".join(f"n{i}" for i in range(len(nodes)))]
    kept = []
    for name, element_nodes, model, params in elements:
        if model in linear or name in apart or name.split(".")[-1][0] in kinds:
            continue
        local = ["0" if n == "0" else f"n{index[n]}" for n in element_nodes]
        label = name.replace(".", "_")
        if name.split(".")[-1][0] != "x":
            label = name.split(".")[-1][0] + "_" + label
        kept.append((label, local, model, params))
    if merge:
        out += merged(kept)
    else:
        out += [" ".join([label] + local + [model] + params) for label, local, model, params in kept]
    out.append(f".ends {cell}")
    out.append("* common nodes, held at the circuit's levels, and their copies at rest")
    for i, n in enumerate(nodes):
        out.append(f"vphhold{i} {mangle(n)} 0 dc 0")
        out.append(f"vphrest{i} {mangle(n)}_rest 0 dc 0")
    for k in range(count):
        out.append(f"xphrest{k} " + " ".join(f"{mangle(n)}_rest" for n in nodes) + f" {cell}")
    out.append("* phasor carriers: real and imaginary part times the amplitude")
    for i, n in enumerate(nodes):
        out.append(f"vphre{i} phre{i} 0 dc 0")
        out.append(f"vphim{i} phim{i} 0 dc 0")
    for k, (c, s) in enumerate(phases(count)):
        out.append(f"* copy {k}")
        out.append(f"xph{k} " + " ".join(f"phn{i}_{k}" for i in range(len(nodes))) + f" {cell}")
        for i, n in enumerate(nodes):
            out.append(f"bph{k}_{i} phn{i}_{k} {mangle(n)} v = {c:.9f}*v(phre{i}) - {s:.9f}*v(phim{i})")
    out.append("* rectified currents into the circuit itself")
    for i, n in enumerate(nodes):
        out.append(f"iphinj{i} 0 {n} dc 0 ac 0")
    return out, nodes


def fragments(nodes, count):
    """Control fragments: {step: lines}, each run after the analysis its comment names."""
    steps = {
        "hold": ["after an op: each common node to the circuit's level"],
        "carry": ["after an ac at the disturbance: each phasor times $phamp"],
        "inject": ["after an op: mean rectified current into each node, copies less rest"],
        "clear": ["injections off"],
    }
    for i, n in enumerate(nodes):
        steps["hold"].append(f"alter vphhold{i} dc = v({n})")
        steps["hold"].append(f"alter vphrest{i} dc = v({n})")
        steps["carry"].append(f"alter vphre{i} dc = $phamp*real(v({n}))")
        steps["carry"].append(f"alter vphim{i} dc = $phamp*imag(v({n}))")
        steps["inject"].append(f"alter iphinj{i} acmag = (i(vphhold{i}) - i(vphrest{i}))/{count}")
        steps["clear"].append(f"alter iphinj{i} acmag = 0")
    return {step: ["* " + lines[0]] + lines[1:] for step, lines in steps.items()}


def generate(paths, top_line, count, cell, linear=(), apart=(), kinds=(), gates=(), merge=False):
    """The network and its fragments for top_line over the cells in paths.

    Instances whose second node (a MOS gate) is in gates (flat node names) join apart.
    """
    subckts = {}
    for path in paths:
        try:
            text = open(path).read()
        except OSError as error:
            raise NetlistError(f"{path}: {error.strerror}") from error
        subckts.update(parse_subckts(text, path))
    words = top_line.lower().split()
    if len(words) < 3 or words[0][0] != "x":
        raise NetlistError(f"not an instance line: {top_line!r}")
    elements = flatten(subckts, words[-1], words[0], words[1:-1])
    if not elements:
        raise NetlistError(f"{words[-1]} has no elements")
    unknown = [a for a in apart if a not in [e[0] for e in elements]]
    if unknown:
        raise NetlistError(f"no element {unknown[0]} to leave apart")
    for gate in gates:
        on_gate = [e[0] for e in elements if e[0].split(".")[-1][0] == "x" and e[1][1:2] == [gate]]
        if not on_gate:
            raise NetlistError(f"no instance with its gate on {gate} to leave apart")
        apart = tuple(apart) + tuple(on_gate)
    net, nodes = network(elements, count, cell, linear, apart, kinds, merge)
    return net, fragments(nodes, count), nodes, elements


HEADER = "* {title} (generated by python3 -m jujar.phasenet; do not edit)"

# The baseline bench's copies of the channel, from the cells as simulated (jujar.baseline)
CHANNEL = {
    "count": 8,
    "cell": "jujar_channel_flat",
    "top": "xdut elp eln vref out vdd 0 jujar_channel",
    "linear": ("rppd", "rhigh", "cap_cmim", "cparasitic"),
    "kinds": ("r", "c"),
    # gate current quantised at 57 fA per device by the kit's model, on GOhm nodes
    "gates": ("xdut.xch.xota.g1", "xdut.xch.xota.g2"),
    # an extracted block comes finger by finger
    "merge": True,
}


def write(prefix, paths, top_line, count, cell, linear=(), apart=(), kinds=(), gates=(),
          merge=False):
    """Write PREFIX.spice and PREFIX_STEP.spice; returns their paths and a summary line."""
    net, steps, nodes, elements = generate(paths, top_line, count, cell, linear, apart, kinds, gates,
                                           merge)
    sources = " ".join(str(path).split("/")[-1] for path in paths)
    written = [f"{prefix}.spice"]
    with open(written[0], "w") as f:
        f.write(HEADER.format(title="Phase copies") + "\n")
        f.write(f"* from {sources}; top: {top_line}\n")
        f.write(f"* linear, left out: models {' '.join(linear) or 'none'}, kinds {' '.join(kinds) or 'none'}\n")
        f.write(f"* apart, left out: {' '.join(apart) or 'none'}; gates on {' '.join(gates) or 'none'}\n")
        f.write(f"* parallel instances merged: {'yes' if merge else 'no'}\n")
        f.write("\n".join(net) + "\n")
    for step, lines in steps.items():
        written.append(f"{prefix}_{step}.spice")
        with open(written[-1], "w") as f:
            f.write(HEADER.format(title=f"Phase step {step}") + "\n")
            f.write("\n".join(lines) + "\n")
    kept = sum(1 for line in net[1:net.index(f".ends {cell}")])
    summary = (f"phasenet: {len(elements)} elements, {kept} in the copies, {len(nodes)} nodes, "
               f"{count} copies -> {', '.join(written)}")
    return written, summary


OPTIONS = ("--linear", "--apart", "--kinds", "--gates")


def main(argv):
    argv = list(argv)
    options = {key: () for key in OPTIONS}
    while len(argv) > 1 and argv[1].split("=")[0] in options:
        key, _, value = argv.pop(1).partition("=")
        options[key] = tuple(m.lower() for m in value.split(",") if m)
    if len(argv) < 6:
        print("usage: python3 -m jujar.phasenet [--linear=MODEL,...] [--apart=ELEMENT,...]"
              " [--kinds=LETTER,...] [--gates=NODE,...] PREFIX PHASES CELL"
              " 'xTOP nodes... subckt' CELLS.spice...", file=sys.stderr)
        return 2
    prefix, count, cell, top_line, paths = argv[1], argv[2], argv[3], argv[4], argv[5:]
    try:
        _, summary = write(prefix, paths, top_line, int(count), cell, options["--linear"],
                           options["--apart"], options["--kinds"], options["--gates"])
    except (NetlistError, ValueError) as error:
        print(f"phasenet: {error}", file=sys.stderr)
        return 1
    print(summary)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
