#!/usr/bin/env python3
"""Phase-noise estimate of an LC oscillator from the impulse sensitivity function.

Follows Hajimiri and Lee, "A General Theory of Phase Noise in Electrical
Oscillators", sections III and IV. ngspice has no periodic noise analysis and its
devices are silent in transient, so the figure is an ESTIMATE built from two parts
that the pnoise bench writes into its run folder:

  1. One transient in which charge packets dq are injected into one tank node at
     phases x_j spread over the cycle, a few cycles apart. The shift of the zero
     crossings of the differential tank voltage after each packet gives the phase
     step dphi_j, and the ISF Gamma(x_j) = dphi_j * qmax / dq.
  2. At N phases x_i of one unperturbed cycle the circuit is frozen (tank nodes held
     at their transient voltages) and .noise gives the current-noise density S_k(x_i)
     that the core's own devices drive into each tank node k, at f0 (white) and at the
     offset df (white plus flicker).

With Gamma / qmax = dphi / dq, qmax cancels:

  L_white   = sum_k mean_x[ (dphi_k/dq)^2 * S_k(x, f0) ]          / (2 (2 pi df)^2)
  L_flicker = sum_k mean_x[ (dphi_k/dq) * sqrt(S_k(x,df)-S_k(x,f0)) ]^2 / (2 (2 pi df)^2)

The supply and tuning paths are added once each as narrow-band FM:

  L_vcore = (Kpush * v_core(df))^2 / (2 df^2),   L_vtune = (Kvco * v_tune(df))^2 / (2 df^2)

The charge is injected into tankp only, and the noise read at tankp only; the ISF and
the noise of tankn are those of tankp half a cycle later (the core is symmetric), so
tankn's terms equal tankp's and n_nodes = 2 doubles them.

Inputs (in DIR):
  pn_meta.txt    'name = value' lines: t_inj0, t_space, n_inj, dq, n_phase, df,
                 kpush_hz_per_v, kvco_hz_per_v, n_nodes (1: tankp alone; 2: tankp and,
                 by symmetry, tankn), n_supply, and the period t0
  pn_tran.txt    ngspice wrdata: time and the differential tank voltage vd
  pn_nz_<i>_p_<w|f>.txt   'print all' of the noise plot at phase i (2 pi i / n_phase
                 after a rising zero crossing of vd), current into tankp, at f0 (w)
                 or at df (f)
  pn_nz_s<j>_<vcore|vtune>_f.txt   noise of the core supply and of the tuning node at
                 df, at n_supply phases spread over the cycle
Usage: pnoise.py DIR --include REGEX [--include REGEX ...]
  REGEX selects the noise contributions (onoise_<device>) that count as the core's.
Every figure is printed as 'name = value'. Any missing, short or garbled input is
an error (exit status 1): no figure is printed then.
"""
import math
import os
import re
import sys

K_BOLTZ = 1.380649e-23


class PnoiseError(Exception):
    """An input that the estimate cannot use."""


def _num(text, what):
    try:
        v = float(text)
    except ValueError as exc:
        raise PnoiseError(f"{what}: not a number: {text!r}") from exc
    if not math.isfinite(v):
        raise PnoiseError(f"{what}: not finite: {text!r}")
    return v


def read_meta(path):
    if not os.path.isfile(path):
        raise PnoiseError(f"missing {path}")
    meta = {}
    with open(path) as fh:
        for n, line in enumerate(fh, 1):
            line = line.strip()
            if not line or line.startswith("#"):
                continue
            if "=" not in line:
                raise PnoiseError(f"{path}:{n}: unparsed line {line!r}")
            key, val = (s.strip() for s in line.split("=", 1))
            meta[key] = val
    need = ["t_inj0", "t_space", "n_inj", "dq", "n_phase", "df", "t0",
            "kpush_hz_per_v", "kvco_hz_per_v", "n_nodes", "n_supply"]
    for key in need:
        if key not in meta:
            raise PnoiseError(f"{path}: no {key}")
    out = {k: _num(meta[k], k) for k in need}
    if out["n_nodes"] not in (1.0, 2.0):
        raise PnoiseError(f"{path}: n_nodes must be 1 or 2, got {meta['n_nodes']!r}")
    out["nodes"] = ["p", "n"][:int(out["n_nodes"])]
    out["n_inj"] = int(out["n_inj"])
    out["n_phase"] = int(out["n_phase"])
    out["n_supply"] = int(out["n_supply"])
    if out["n_supply"] < 1:
        raise PnoiseError("n_supply must be 1 or more")
    if out["n_inj"] < 4 or out["n_phase"] < 4 or out["n_phase"] % 2:
        raise PnoiseError("fewer than 4 injections or phases, or an odd number of phases")
    if out["dq"] == 0 or out["t0"] <= 0 or out["df"] <= 0:
        raise PnoiseError("dq, t0 and df must be non-zero and t0, df positive")
    return out


def read_wrdata(path):
    """Two columns (time, value) as written by ngspice's wrdata."""
    if not os.path.isfile(path):
        raise PnoiseError(f"missing {path}")
    t, v = [], []
    with open(path) as fh:
        for n, line in enumerate(fh, 1):
            parts = line.split()
            if not parts:
                continue
            if len(parts) < 2:
                raise PnoiseError(f"{path}:{n}: unparsed line {line.strip()!r}")
            t.append(_num(parts[0], f"{path}:{n} time"))
            v.append(_num(parts[1], f"{path}:{n} value"))
    if len(t) < 100:
        raise PnoiseError(f"{path}: only {len(t)} points")
    for a, b in zip(t, t[1:]):
        if b < a:
            raise PnoiseError(f"{path}: time runs backwards")
    return t, v


def rising_crossings(t, v):
    """Times of the rising zero crossings, by linear interpolation."""
    out = []
    for i in range(1, len(t)):
        if v[i - 1] < 0.0 <= v[i]:
            dv = v[i] - v[i - 1]
            out.append(t[i - 1] + (t[i] - t[i - 1]) * (-v[i - 1]) / dv)
    return out


def _line_fit(idx, times):
    n = len(idx)
    mi = sum(idx) / n
    mt = sum(times) / n
    sxx = sum((i - mi) ** 2 for i in idx)
    if sxx == 0:
        raise PnoiseError("crossing fit needs two or more crossings")
    slope = sum((i - mi) * (tt - mt) for i, tt in zip(idx, times)) / sxx
    return slope, mt - slope * mi


def extract_isf(t, v, t_inj, t0, settle_cycles=1.5, fit_cycles=3, guard=0.15):
    """Phase step per injection: returns [(x_j, dphi_j)], x from the rising crossing.

    Before each injection the crossings of the last `fit_cycles` cycles are fitted with
    a line (crossing index -> time); after it, those from `settle_cycles` on up to the
    next injection. Crossings within `guard` cycles of an injection are left out of
    both fits, since the packet itself (a pulse of finite width, or the sample that
    straddles it) moves them. Both lines are evaluated at the first crossing after the injection;
    their difference dt gives dphi = -2 pi dt / t0 (earlier crossings: phase advance).
    """
    cr = rising_crossings(t, v)
    if len(cr) < 10:
        raise PnoiseError(f"only {len(cr)} rising crossings: the circuit does not oscillate")
    res = []
    for j, tj in enumerate(t_inj):
        t_next = t_inj[j + 1] if j + 1 < len(t_inj) else cr[-1] + 1e-15
        before = [(i, c) for i, c in enumerate(cr)
                  if tj - (fit_cycles + 0.05) * t0 < c < tj - guard * t0]
        after = [(i, c) for i, c in enumerate(cr)
                 if tj + settle_cycles * t0 < c < t_next - guard * t0]
        last = [c for c in cr if c < tj]
        if len(before) < 2 or len(after) < 2:
            raise PnoiseError(f"injection {j} at {tj:.4e} s: too few crossings around it")
        sb, ob = _line_fit(*zip(*before))
        sa, oa = _line_fit(*zip(*after))
        i_ref = before[-1][0] + 1
        dt = (sa * i_ref + oa) - (sb * i_ref + ob)
        x = 2 * math.pi * ((tj - last[-1]) / t0 % 1.0)
        res.append((x, -2 * math.pi * dt / t0))
    return res


def periodic_interp(points, x):
    """Linear interpolation over one period of [(x, y)] with x in [0, 2 pi)."""
    pts = sorted(points)
    xs = [p[0] for p in pts]
    ys = [p[1] for p in pts]
    two_pi = 2 * math.pi
    x = x % two_pi
    for k in range(len(xs)):
        x0, y0 = xs[k - 1] - (two_pi if k == 0 else 0.0), ys[k - 1]
        x1, y1 = xs[k], ys[k]
        if x0 <= x <= x1:
            return y0 + (y1 - y0) * (x - x0) / (x1 - x0) if x1 > x0 else y1
    x0, y0 = xs[-1], ys[-1]
    x1, y1 = xs[0] + two_pi, ys[0]
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0)


def read_noise(path, include):
    """Sum of squares of the onoise_<device> densities whose name matches a pattern.

    Sub-entries (suffix _thermal, _1overf, _shot, ...) are left out, since the device
    entry holds their sum. Returns the density squared (A^2/Hz for a 1 ohm readout).
    """
    if not os.path.isfile(path):
        raise PnoiseError(f"missing {path}")
    total, seen, found_any = 0.0, 0, False
    pats = [re.compile(p) for p in include]
    with open(path) as fh:
        for n, line in enumerate(fh, 1):
            if "=" not in line:
                continue
            name, val = (s.strip() for s in line.split("=", 1))
            if not name.startswith("onoise_") or name == "onoise_spectrum":
                if name == "onoise_spectrum":
                    found_any = True
                continue
            dev = name[len("onoise_"):]
            if re.search(r"_(thermal|1overf|shot|flicker|corl|rg|rs|rd|id|ig|igs|igd|igb|ign|sid|sig|fn)$", dev):
                continue
            value = _num(val.split()[0], f"{path}:{n}")
            if any(p.search(dev) for p in pats):
                total += value * value
                seen += 1
    if not found_any:
        raise PnoiseError(f"{path}: no onoise_spectrum: not a noise plot")
    if seen == 0:
        raise PnoiseError(f"{path}: no contribution matches {include}")
    return total


def read_spectrum(path):
    if not os.path.isfile(path):
        raise PnoiseError(f"missing {path}")
    with open(path) as fh:
        for n, line in enumerate(fh, 1):
            if "=" in line:
                name, val = (s.strip() for s in line.split("=", 1))
                if name == "onoise_spectrum":
                    return _num(val.split()[0], f"{path}:{n}")
    raise PnoiseError(f"{path}: no onoise_spectrum")


def estimate(meta, isf_p, s_white, s_flick, v_core, v_tune):
    """The estimate and its terms, in dBc/Hz.

    isf_p: [(x, dphi/dq)] for node p; s_white[k][i], s_flick[k][i]: A^2/Hz at phase
    2 pi i / N for node k; v_core, v_tune: V/sqrt(Hz) at df.
    """
    n = meta["n_phase"]
    dw = 2 * math.pi * meta["df"]
    white = flick = 0.0
    terms = {}
    for k in meta["nodes"]:
        shift = 0.0 if k == "p" else math.pi
        g = [periodic_interp(isf_p, 2 * math.pi * i / n + shift) for i in range(n)]
        w = sum(gi * gi * s for gi, s in zip(g, s_white[k])) / n
        f = (sum(gi * math.sqrt(max(s, 0.0)) for gi, s in zip(g, s_flick[k])) / n) ** 2
        white += w
        flick += f
    l_w = white / (2 * dw * dw)
    l_f = flick / (2 * dw * dw)
    l_vc = (meta["kpush_hz_per_v"] * v_core) ** 2 / (2 * meta["df"] ** 2)
    l_vt = (meta["kvco_hz_per_v"] * v_tune) ** 2 / (2 * meta["df"] ** 2)
    tot = l_w + l_f + l_vc + l_vt

    def db(x):
        return 10 * math.log10(x) if x > 0 else -400.0

    terms.update(l1m_dbc=db(tot), l_white_dbc=db(l_w), l_flicker_dbc=db(l_f),
                 l_vcore_dbc=db(l_vc), l_vtune_dbc=db(l_vt))
    return terms


def run(dirname, include):
    meta = read_meta(os.path.join(dirname, "pn_meta.txt"))
    t, v = read_wrdata(os.path.join(dirname, "pn_tran.txt"))
    t_inj = [meta["t_inj0"] + j * meta["t_space"] for j in range(meta["n_inj"])]
    steps = extract_isf(t, v, t_inj, meta["t0"])
    isf_p = [(x, d / meta["dq"]) for x, d in steps]
    sw_p, sf_p = [], []
    for i in range(meta["n_phase"]):
        sw = read_noise(os.path.join(dirname, f"pn_nz_{i}_p_w.txt"), include)
        sf = read_noise(os.path.join(dirname, f"pn_nz_{i}_p_f.txt"), include)
        sw_p.append(sw)
        sf_p.append(sf - sw)
    # tankn: tankp's noise half a cycle later (symmetric core)
    half = meta["n_phase"] // 2
    s_white = {"p": sw_p, "n": sw_p[half:] + sw_p[:half]}
    s_flick = {"p": sf_p, "n": sf_p[half:] + sf_p[:half]}
    vc = [read_spectrum(os.path.join(dirname, f"pn_nz_s{j}_vcore_f.txt")) for j in range(meta["n_supply"])]
    vt = [read_spectrum(os.path.join(dirname, f"pn_nz_s{j}_vtune_f.txt")) for j in range(meta["n_supply"])]
    v_core = math.sqrt(sum(x * x for x in vc) / len(vc))
    v_tune = math.sqrt(sum(x * x for x in vt) / len(vt))
    terms = estimate(meta, isf_p, s_white, s_flick, v_core, v_tune)
    g = [d for _, d in isf_p]
    terms["isf_points"] = len(g)
    terms["gamma_rms_rel"] = math.sqrt(sum(x * x for x in g) / len(g)) / max(abs(x) for x in g)
    terms["vcore_noise_nv"] = v_core * 1e9
    terms["vtune_noise_nv"] = v_tune * 1e9
    terms["kpush_mhz_per_v"] = meta["kpush_hz_per_v"] / 1e6
    terms["kvco_mhz_per_v"] = meta["kvco_hz_per_v"] / 1e6
    return terms


def main(argv):
    args = argv[1:]
    include = []
    dirname = None
    while args:
        a = args.pop(0)
        if a == "--include" and args:
            include.append(args.pop(0))
        elif dirname is None and not a.startswith("-"):
            dirname = a
        else:
            print(f"pnoise: bad argument {a!r}", file=sys.stderr)
            return 2
    if dirname is None or not include:
        print("usage: pnoise.py DIR --include REGEX [...]", file=sys.stderr)
        return 2
    try:
        terms = run(dirname, include)
    except PnoiseError as exc:
        print(f"pnoise: error: {exc}", file=sys.stderr)
        return 1
    print("note: phase noise is an ESTIMATE (impulse sensitivity function from charge "
          "injection in transient, noise densities from .noise at frozen points)")
    for k, v in terms.items():
        print(f"{k} = {v:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
