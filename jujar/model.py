"""Channel model."""

import json
import math

import numpy as np

Q = 1.602176634e-19     # elementary charge, C
K_B = 1.380649e-23      # Boltzmann constant, J/K


class ModelError(Exception):
    """A parameter is missing or garbled; the model gives no figure."""


# ---- gain and band ----

def feedback_factor(cin, cf, cp):
    """beta = Cf / (Cin + Cf + Cp): the part of the output that reaches the summing node."""
    return cf / (cin + cf + cp)


def closed_loop(f, a_ota, cin, cf, cp, r_pr):
    """H(f) = -(Cin / Cf) * s r Cf / (1 + s r Cf) / (1 + 1 / (A beta)).

    a_ota: the OTA's open-loop gain at f (complex); r_pr: the pseudo-resistor's incremental
    resistance at the summing node's current, in parallel with Cf.
    """
    f = np.asarray(f, dtype=float)
    s_rc = 2j * math.pi * f * r_pr * cf
    ideal = -(cin / cf) * s_rc / (1 + s_rc)
    return ideal / (1 + 1 / (np.asarray(a_ota) * feedback_factor(cin, cf, cp)))


def gain_at(f, h, f0):
    """|H| in dB at f0, interpolated on log frequency."""
    f, mag = _check_curve(f, h)
    return float(np.interp(math.log10(f0), np.log10(f), 20 * np.log10(mag)))


def band_edges(f, h, f0=100.0):
    """The -3 dB frequencies below and above f0, interpolated on log frequency.

    Raises ModelError where |H| stays within 3 dB of its value at f0 to an end of the sweep.
    """
    f, mag = _check_curve(f, h)
    db = 20 * np.log10(mag)
    ref = np.interp(math.log10(f0), np.log10(f), db)
    edges = []
    for side in (-1, 1):
        order = np.where(f < f0)[0][::-1] if side < 0 else np.where(f > f0)[0]
        below = [i for i in order if db[i] < ref - 3]
        if not below:
            raise ModelError(f"|H| holds within 3 dB of its {f0:g} Hz value to the "
                             f"{'lowest' if side < 0 else 'highest'} frequency of the sweep")
        i = below[0]
        j = i - side
        # crossing between i (below) and its neighbour j toward f0
        xi, xj = math.log10(f[i]), math.log10(f[j])
        x = xj + (ref - 3 - db[j]) * (xi - xj) / (db[i] - db[j])
        edges.append(10 ** x)
    return edges[0], edges[1]


def _check_curve(f, h):
    f = np.asarray(f, dtype=float)
    mag = np.abs(np.asarray(h))
    if f.ndim != 1 or f.shape != mag.shape or len(f) < 2:
        raise ModelError("a curve needs equal-length frequency and value arrays")
    if np.any(np.diff(f) <= 0) or np.any(f <= 0):
        raise ModelError("frequencies must rise and be positive")
    if not np.all(np.isfinite(mag)) or np.any(mag <= 0):
        raise ModelError("a gain that is zero or not finite")
    return f, mag


# ---- noise ----

def input_noise_psd(f, ota_psd, cin, cf, cp, i_shot_sum, r_lead, c_lead, temp_c):
    """Input-referred noise density of the channel, V^2/Hz.

    ota_psd: the OTA's input-referred density at f; it reaches the input scaled by
    ((Cin + Cf + Cp) / Cin)^2.
    i_shot_sum: the magnitudes of every current at both summing nodes (tunnelling parts and the
    pseudo-resistors), whose shot noise 2 q I integrates on the node and reaches the input
    through Cin. r_lead, c_lead: each lead's resistance and its shunt capacitance; the two
    signal leads add 4 k T Re(Z) each, the body lead is common to both sides.
    """
    f = np.asarray(f, dtype=float)
    w = 2 * math.pi * f
    ota = np.asarray(ota_psd, dtype=float) * ((cin + cf + cp) / cin) ** 2
    shot = 2 * Q * i_shot_sum / (w * cin) ** 2
    electrode = 2 * 4 * K_B * (temp_c + 273.15) * r_lead / (1 + (w * r_lead * c_lead) ** 2)
    return ota + shot + electrode


def integrated_rms(f, psd, f_lo, f_hi):
    """sqrt of the integral of psd over [f_lo, f_hi], trapezoids on log frequency."""
    f = np.asarray(f, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if f.shape != psd.shape or f[0] > f_lo or f[-1] < f_hi:
        raise ModelError(f"the density does not cover {f_lo:g} to {f_hi:g} Hz")
    if np.any(psd < 0) or not np.all(np.isfinite(psd)):
        raise ModelError("a density that is negative or not finite")
    grid = np.logspace(math.log10(f_lo), math.log10(f_hi), 2001)
    # power law between points
    dens = np.exp(np.interp(np.log(grid), np.log(f), np.log(np.maximum(psd, 1e-300))))
    return math.sqrt(float(np.trapezoid(dens, grid)))


# ---- rectified shift, second order ----

def stencil(m):
    """Offsets (in steps) of the central-difference points for m independent voltages."""
    points = [tuple([0] * m)]
    for i in range(m):
        for s in (1, -1):
            p = [0] * m
            p[i] = s
            points.append(tuple(p))
    for i in range(m):
        for j in range(i + 1, m):
            for si in (1, -1):
                for sj in (1, -1):
                    p = [0] * m
                    p[i], p[j] = si, sj
                    points.append(tuple(p))
    return points


def hessian(currents, h):
    """d2I/dv_i dv_j from currents at the points of stencil(m), step h (V).

    currents: {offsets: I} over stencil(m); returns an m x m array.
    """
    m = len(next(iter(currents)))
    try:
        at = {p: float(currents[p]) for p in stencil(m)}
    except KeyError as missing:
        raise ModelError(f"no current at stencil point {missing}") from None
    zero = tuple([0] * m)
    out = np.zeros((m, m))
    for i in range(m):
        up = tuple(1 if k == i else 0 for k in range(m))
        down = tuple(-1 if k == i else 0 for k in range(m))
        out[i, i] = (at[up] - 2 * at[zero] + at[down]) / h ** 2

        for j in range(i + 1, m):
            def p(si, sj):
                return tuple(si if k == i else sj if k == j else 0 for k in range(m))
            out[i, j] = out[j, i] = (at[p(1, 1)] - at[p(1, -1)] - at[p(-1, 1)]
                                     + at[p(-1, -1)]) / (4 * h ** 2)
    return out


def rectified_current(hess, phasors):
    """Mean current of second order: dI = 1/4 sum_ij H_ij Re(V_i V_j*).

    phasors: peak phasors of the m independent voltages (V). A sine of peak |V| on a device of
    curvature H adds H |V|^2 / 4 to its mean current.
    """
    v = np.asarray(phasors, dtype=complex)
    hess = np.asarray(hess, dtype=float)
    if hess.shape != (len(v), len(v)):
        raise ModelError(f"a {hess.shape} curvature for {len(v)} phasors")
    return 0.25 * float(np.real(v.conj() @ hess @ v))


def dc_shift(transfer, injected):
    """dV_out = sum_n T_n dI_n: currents injected into nodes through the DC network's transfer
    impedances T_n (V/A) to the output."""
    missing = [n for n in injected if n not in transfer]
    if missing:
        raise ModelError(f"no transfer impedance for node {missing[0]}")
    return float(sum(transfer[n] * di for n, di in injected.items()))


def device_injections(devices, phasor_at):
    """{node: mean current injected into it} from every device's rectified terminal currents.

    devices: [{"name", "nodes": [terminal nodes], "hessians": [m x m per terminal]}], the last
    terminal being the reference of the m = n - 1 independent voltages; each hessian is of the
    current flowing from the node into that terminal. phasor_at(node) gives a node's phasor.
    """
    injected = {}
    for device in devices:
        nodes = device["nodes"]
        ref = phasor_at(nodes[-1])
        v = [phasor_at(n) - ref for n in nodes[:-1]]
        for node, hess in zip(nodes, device["hessians"]):
            if node == "0":
                continue
            injected[node] = injected.get(node, 0.0) - rectified_current(hess, v)
    return injected


# ---- parameters ----

REQUIRED = {
    "corner": str,
    "freq_hz": list,
    "ota_gain_re": list,
    "ota_gain_im": list,
    "ota_noise_v2hz": list,
    "cin_f": float,
    "cf_f": float,
    "cp_f": float,
    "r_pr_ohm": float,
    "i_shot_sum_a": float,
    "r_electrode_ohm": float,
    "c_electrode_f": float,
    "temp_c": float,
    "dist_freq_hz": list,
    "cases": dict,
    "devices": list,
    "transfer_ohm": dict,
}


def load_params(path):
    """The parameter file that the model bench writes; ModelError if missing or garbled."""
    try:
        with open(path) as f:
            params = json.load(f)
    except OSError as error:
        raise ModelError(f"{path}: {error.strerror}") from error
    except json.JSONDecodeError as error:
        raise ModelError(f"{path}: not JSON ({error.msg}, line {error.lineno})") from error
    if not isinstance(params, dict):
        raise ModelError(f"{path}: not a table of parameters")
    for key, kind in REQUIRED.items():
        if key not in params:
            raise ModelError(f"{path}: no {key}")
        value = params[key]
        if kind is float:
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ModelError(f"{path}: {key} is not a number: {value!r}")
        elif not isinstance(value, kind):
            raise ModelError(f"{path}: {key} is not a {kind.__name__}")
    n = len(params["freq_hz"])
    for key in ("ota_gain_re", "ota_gain_im", "ota_noise_v2hz"):
        if len(params[key]) != n:
            raise ModelError(f"{path}: {key} has {len(params[key])} points, freq_hz {n}")
    for name, case in params["cases"].items():
        for node, values in case.items():
            if len(values) != 2 * len(params["dist_freq_hz"]):
                raise ModelError(f"{path}: case {name}, node {node}: not one phasor a frequency")
    for device in params["devices"]:
        nodes = device.get("nodes")
        hessians = device.get("hessians")
        if not nodes or not hessians or len(hessians) != len(nodes):
            raise ModelError(f"{path}: device {device.get('name', '?')}: nodes and curvatures disagree")
        m = len(nodes) - 1
        for hess in hessians:
            if np.shape(hess) != (m, m):
                raise ModelError(f"{path}: device {device.get('name', '?')}: curvature not {m} x {m}")
    return params


def shift_sweep(params, case):
    """Signed output shift (V) of the follower at each disturbance frequency, for one case."""
    if case not in params["cases"]:
        raise ModelError(f"no case {case}")
    phasors = params["cases"][case]
    freqs = params["dist_freq_hz"]
    shifts = []
    for k in range(len(freqs)):
        def phasor_at(node):
            if node == "0":
                return 0j
            if node not in phasors:
                raise ModelError(f"no phasor for node {node}")
            return complex(phasors[node][2 * k], phasors[node][2 * k + 1])
        injected = device_injections(params["devices"], phasor_at)
        shifts.append(dc_shift(params["transfer_ohm"], injected))
    return np.array(freqs), np.array(shifts)


def channel(params):
    """Gain at 100 Hz (dB), band edges (Hz) and noise 1 Hz to 1 kHz (Vrms)."""
    f = np.array(params["freq_hz"], dtype=float)
    a = np.array(params["ota_gain_re"]) + 1j * np.array(params["ota_gain_im"])
    cin, cf, cp = params["cin_f"], params["cf_f"], params["cp_f"]
    h = closed_loop(f, a, cin, cf, cp, params["r_pr_ohm"])
    f_low, f_high = band_edges(f, h)
    psd = input_noise_psd(f, params["ota_noise_v2hz"], cin, cf, cp, params["i_shot_sum_a"],
                          params["r_electrode_ohm"], params["c_electrode_f"], params["temp_c"])
    return {
        "gain_db": gain_at(f, h, 100.0),
        "f_low_hz": f_low,
        "f_high_hz": f_high,
        "noise_vrms": integrated_rms(f, psd, 1.0, 1e3),
        "psd": psd,
        "h": h,
        "f": f,
    }
