#!/usr/bin/env python3
"""Phase-noise estimate of an LC oscillator from the impulse sensitivity function.

Follows Hajimiri and Lee, "A General Theory of Phase Noise in Electrical
Oscillators", sections III and IV. ngspice has no periodic noise analysis and its
devices are silent in transient, so the figure is an ESTIMATE built from two parts
that the pnoise bench writes into its run folder:

  1. One transient in which charge packets dq are injected into one tank node at
     phases x_j spread over the cycle, a few cycles apart, and the same transient
     without them. The shift of the zero crossings of the differential tank voltage
     after each packet, against the run without packets, gives the phase step dphi_j,
     and the ISF Gamma(x_j) = dphi_j * qmax / dq.
  2. At N phases x_i of one unperturbed cycle the circuit is frozen (tank nodes held
     at their transient voltages) and .noise gives the current-noise density S_k(x_i)
     that the core's own devices drive into each tank node k, at f0 (white) and at the
     offset df (white plus flicker).

With Gamma / qmax = dphi / dq, qmax cancels:

  L_white   = sum_k mean_x[ (dphi_k/dq)^2 * S_k(x, f0) ]          / (2 (2 pi df)^2)

where dphi/dq is the ISF over qmax, fitted over the cycle with a Fourier series to the
third harmonic (fourier_fit), and
  L_flicker = sum_k mean_x[ (dphi_k/dq) * sqrt(Sf_k(x)) ]^2 / (2 (2 pi df)^2)

where Sf_k(x) sums, over the devices that can make flicker noise, each device's density
at df less its density at f0.

The supply and tuning paths are added once each as narrow-band FM:

  L_vcore = (Kpush * v_core(df))^2 / (2 df^2),   L_vtune = (Kvco * v_tune(df))^2 / (2 df^2)

The charge is injected into tankp only, and the noise read at tankp only; the ISF and
the noise of tankn are those of tankp half a cycle later (the core is symmetric), so
tankn's terms equal tankp's and n_nodes = 2 doubles them.

Inputs (in DIR):
  pn_meta.txt    'name = value' lines: t_inj0, t_space, n_inj, dq, n_phase, df,
                 kpush_hz_per_v, kvco_hz_per_v, n_nodes (1: tankp alone; 2: tankp and,
                 by symmetry, tankn), n_supply, and the period t0
  pn_tran.txt    ngspice wrdata: time and the differential tank voltage vd, with packets
  pn_tran_ref.txt  the same run without the packets
  pn_nz_<i>_p_<w|f>.txt   'print all' of the noise plot at phase i (2 pi i / n_phase
                 after a rising zero crossing of vd), current into tankp, at f0 (w)
                 or at df (f)
  pn_nz_s<j>_<vcore|vtune>_f.txt   noise of the core supply and of the tuning node at
                 df, at n_supply phases spread over the cycle
Usage: pnoise.py DIR --include REGEX [...] [--flicker-include REGEX ...]
  --include selects the noise contributions (onoise_<device>) that count as the core's
  (white term); --flicker-include the devices whose excess density at df counts as
  flicker (default: the same).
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


def _cubic_root(ts, vs):
    """Zero of the cubic through four points (ts ascending, a sign change between the
    middle two), by bisection on that interval."""
    def f(x):
        tot = 0.0
        for i in range(4):
            w = vs[i]
            for j in range(4):
                if j != i:
                    w *= (x - ts[j]) / (ts[i] - ts[j])
            tot += w
        return tot
    lo, hi = ts[1], ts[2]
    flo = f(lo)
    for _ in range(60):
        mid = 0.5 * (lo + hi)
        fm = f(mid)
        if (fm < 0.0) == (flo < 0.0):
            lo, flo = mid, fm
        else:
            hi = mid
    return 0.5 * (lo + hi)


def zero_crossings(t, v):
    """Times of the zero crossings and their directions (+1 rising, -1 falling).

    Each crossing is the zero of the cubic through the two samples around it and their
    outer neighbours: against linear interpolation this cuts the error that depends on
    where the time steps fall, which would otherwise swamp a phase step of 0.01 rad.
    """
    out = []
    for i in range(1, len(t)):
        a, b = v[i - 1], v[i]
        if (a < 0.0 <= b) or (a >= 0.0 > b):
            if 2 <= i <= len(t) - 2:
                c = _cubic_root(t[i - 2:i + 2], v[i - 2:i + 2])
            else:
                c = t[i - 1] + (t[i] - t[i - 1]) * (-a) / (b - a)
            out.append((c, 1 if b >= 0.0 else -1))
    return out


def extract_isf(t, v, t_ref, v_ref, t_inj, t0, settle_cycles=1.5, guard=0.15):
    """Phase step per injection: returns [(x_j, dphi_j)], x from the rising crossing.

    The run with the packets (t, v) is compared crossing by crossing with the same run
    without them (t_ref, v_ref), which follows the same trajectory up to the first
    packet: the delay d_k = t_k - t_ref_k of every zero crossing (rising and falling)
    holds the phase that the packets so far have moved. For packet j, d is averaged over
    the crossings from `settle_cycles` after it up to the next packet, and over those of
    the same window of the packet before (the crossings before j); crossings within
    `guard` cycles of a packet are left out. dphi_j = -2 pi (d_after - d_before) / t0
    (earlier crossings: phase advance). Comparing against the unperturbed run cancels the
    oscillation's own slow drift (supply, amplitude) and most of the integration error.
    """
    zc = zero_crossings(t, v)
    zr = zero_crossings(t_ref, v_ref)
    rising = [c for c, d in zc if d > 0]     # phases are those of the perturbed run
    if len(rising) < 10:
        raise PnoiseError(f"only {len(rising)} rising crossings: the circuit does not oscillate")
    n = min(len(zc), len(zr))
    if abs(len(zc) - len(zr)) > 2:
        raise PnoiseError(f"{len(zc)} crossings with the packets against {len(zr)} without")
    for k in range(n):
        if zc[k][1] != zr[k][1]:
            raise PnoiseError(f"crossing {k}: directions differ between the two runs")
    delay = [(zr[k][0], zc[k][0] - zr[k][0]) for k in range(n)]

    def window(lo, hi):
        vals = [d for c, d in delay if lo < c < hi]
        if len(vals) < 2:
            raise PnoiseError(f"too few crossings between {lo:.4e} and {hi:.4e} s")
        return sum(vals) / len(vals)

    res = []
    edges = list(t_inj) + [delay[n - 1][0] + 1e-15]
    prev = None                      # the packet before; the first one looks 3 cycles back
    for j, tj in enumerate(t_inj):
        d_before = window(prev + settle_cycles * t0, tj - guard * t0) if j else \
            window(tj - 3 * t0, tj - guard * t0)
        d_after = window(tj + settle_cycles * t0, edges[j + 1] - guard * t0)
        last = [c for c in rising if c < tj]
        if not last:
            raise PnoiseError(f"injection {j} at {tj:.4e} s: no crossing before it")
        x = 2 * math.pi * ((tj - last[-1]) / t0 % 1.0)
        res.append((x, -2 * math.pi * (d_after - d_before) / t0))
        prev = tj
    return res


def fourier_fit(points, order=3):
    """Least-squares fit of c0 + sum_n (a_n cos nx + b_n sin nx), n = 1..order, to
    [(x, y)]; returns the fitted function. An oscillator's ISF is smooth over the cycle,
    and the fit keeps the measurement noise of single points (integration error of the
    two transients) from entering the estimate as ISF power."""
    m = 2 * order + 1
    if len(points) < m + 2:
        raise PnoiseError(f"{len(points)} ISF points for a fit of order {order}")

    def basis(x):
        row = [1.0]
        for n in range(1, order + 1):
            row += [math.cos(n * x), math.sin(n * x)]
        return row

    # normal equations, solved by Gaussian elimination with partial pivoting
    ata = [[0.0] * m for _ in range(m)]
    aty = [0.0] * m
    for x, y in points:
        r = basis(x)
        for i in range(m):
            aty[i] += r[i] * y
            for j in range(m):
                ata[i][j] += r[i] * r[j]
    for c in range(m):
        piv = max(range(c, m), key=lambda r: abs(ata[r][c]))
        if abs(ata[piv][c]) < 1e-12 * max(1.0, abs(ata[c][c])):
            raise PnoiseError("ISF points do not span the cycle")
        ata[c], ata[piv] = ata[piv], ata[c]
        aty[c], aty[piv] = aty[piv], aty[c]
        for r in range(c + 1, m):
            f = ata[r][c] / ata[c][c]
            for k in range(c, m):
                ata[r][k] -= f * ata[c][k]
            aty[r] -= f * aty[c]
    coef = [0.0] * m
    for r in range(m - 1, -1, -1):
        coef[r] = (aty[r] - sum(ata[r][k] * coef[k] for k in range(r + 1, m))) / ata[r][r]
    return lambda x: sum(c * b for c, b in zip(coef, basis(x)))


def read_noise(path, include):
    """Noise densities squared of the devices whose name matches a pattern: {device: S}.

    ngspice prints a device's total and its parts (name_thermal, name_flicker, name_rgate,
    ...); a part is any entry whose name is another entry's name plus '_...', and is left
    out, since the total holds it. S is in A^2/Hz for a 1 ohm readout.
    """
    if not os.path.isfile(path):
        raise PnoiseError(f"missing {path}")
    entries, found_spectrum = {}, False
    with open(path) as fh:
        for n, line in enumerate(fh, 1):
            if "=" not in line:
                continue
            name, val = (s.strip() for s in line.split("=", 1))
            if name == "onoise_spectrum":
                found_spectrum = True
            elif name.startswith("onoise_"):
                entries[name[len("onoise_"):]] = _num(val.split()[0], f"{path}:{n}")
    if not found_spectrum:
        raise PnoiseError(f"{path}: no onoise_spectrum: not a noise plot")

    def is_part(dev):
        return any(dev[:i] in entries for i, c in enumerate(dev) if c == "_" and i > 0)

    pats = [re.compile(p) for p in include]
    out = {dev: v * v for dev, v in entries.items()
           if not is_part(dev) and any(p.search(dev) for p in pats)}
    if not out:
        raise PnoiseError(f"{path}: no contribution matches {include}")
    return out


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
    isf = fourier_fit(isf_p)
    for k in meta["nodes"]:
        shift = 0.0 if k == "p" else math.pi
        g = [isf(2 * math.pi * i / n + shift) for i in range(n)]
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


def run(dirname, include, flicker_include=None):
    meta = read_meta(os.path.join(dirname, "pn_meta.txt"))
    t, v = read_wrdata(os.path.join(dirname, "pn_tran.txt"))
    tr, vr = read_wrdata(os.path.join(dirname, "pn_tran_ref.txt"))
    t_inj = [meta["t_inj0"] + j * meta["t_space"] for j in range(meta["n_inj"])]
    steps = extract_isf(t, v, tr, vr, t_inj, meta["t0"])
    isf_p = [(x, d / meta["dq"]) for x, d in steps]
    fpats = [re.compile(p) for p in (flicker_include or include)]
    sw_p, sf_p = [], []
    for i in range(meta["n_phase"]):
        sw = read_noise(os.path.join(dirname, f"pn_nz_{i}_p_w.txt"), include)
        sf = read_noise(os.path.join(dirname, f"pn_nz_{i}_p_f.txt"), include)
        sw_p.append(sum(sw.values()))
        # flicker: each selected device's excess density at df over that at f0; the
        # rest (resistors, the inductor) is white, and its density at df differs from
        # that at f0 only through the frozen circuit's impedances, not as noise that
        # reaches the tank
        sf_p.append(sum(max(sf[d] - sw.get(d, 0.0), 0.0) for d in sf
                        if any(p.search(d) for p in fpats)))
    # tankn: tankp's noise half a cycle later (symmetric core)
    half = meta["n_phase"] // 2
    s_white = {"p": sw_p, "n": sw_p[half:] + sw_p[:half]}
    s_flick = {"p": sf_p, "n": sf_p[half:] + sf_p[:half]}
    vc = [read_spectrum(os.path.join(dirname, f"pn_nz_s{j}_vcore_f.txt")) for j in range(meta["n_supply"])]
    vt = [read_spectrum(os.path.join(dirname, f"pn_nz_s{j}_vtune_f.txt")) for j in range(meta["n_supply"])]
    v_core = math.sqrt(sum(x * x for x in vc) / len(vc))
    v_tune = math.sqrt(sum(x * x for x in vt) / len(vt))
    terms = estimate(meta, isf_p, s_white, s_flick, v_core, v_tune)
    fit = fourier_fit(isf_p)
    resid = [d - fit(x) for x, d in isf_p]
    g = [fit(2 * math.pi * i / 64) for i in range(64)]
    terms["isf_points"] = len(isf_p)
    terms["isf_fit_rms_per_c"] = math.sqrt(sum(x * x for x in g) / len(g))
    terms["isf_resid_rms_per_c"] = math.sqrt(sum(r * r for r in resid) / len(resid))
    terms["vcore_noise_nv"] = v_core * 1e9
    terms["vtune_noise_nv"] = v_tune * 1e9
    terms["kpush_mhz_per_v"] = meta["kpush_hz_per_v"] / 1e6
    terms["kvco_mhz_per_v"] = meta["kvco_hz_per_v"] / 1e6
    return terms


def main(argv):
    args = argv[1:]
    include, flicker = [], []
    dirname = None
    while args:
        a = args.pop(0)
        if a == "--include" and args:
            include.append(args.pop(0))
        elif a == "--flicker-include" and args:
            flicker.append(args.pop(0))
        elif dirname is None and not a.startswith("-"):
            dirname = a
        else:
            print(f"pnoise: bad argument {a!r}", file=sys.stderr)
            return 2
    if dirname is None or not include:
        print("usage: pnoise.py DIR --include REGEX [...]", file=sys.stderr)
        return 2
    try:
        terms = run(dirname, include, flicker or None)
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
