"""datasheet: writes doc/datasheet.md and its plots from a signoff run of signoff/devarc.toml.

Usage: datasheet.py RUN CORE_RUN OUT_MD PLOT_DIR
  RUN       the macro's signoff folder (build/signoff/devarc): spec/table.md, spec/values.csv,
            and the benches' run folders under spec/ (tuning, model, pnoise, top)
  CORE_RUN  the drawn core's signoff folder (build/signoff/devarc_core): report.json (area)
  OUT_MD    the datasheet to write
  PLOT_DIR  where the PNG plots go

Every input is required: a missing folder, file, figure or unparsed line stops the script with
an error and writes nothing (no figure is ever defaulted).
"""
import csv
import json
import re
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = {"typical": 1.2, "slow": 1.08, "fast": 1.32}   # vdd of each locked corner (V)
VT_EDGE = 0.2                                            # vtune window: 0.2 V to vdd - 0.2 V


class Missing(Exception):
    pass


def need(path):
    if not path.exists():
        raise Missing(f"{path} not found")
    return path


def figures(log):
    """'name = number' lines of a run log."""
    out = {}
    for line in need(log).read_text(errors="replace").splitlines():
        m = re.match(r"^\s*([A-Za-z_][\w{}]*)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if m:
            try:
                out[m[1]] = float(m[2])
            except ValueError:
                pass
    return out


def folder_of(spec, bench, where):
    """The run folder of one point, named as signoff names it."""
    return need(spec / bench / re.sub(r"[^\w.+-]", "_", where))


def read_table(spec):
    """signoff's results table: header and rows, as written."""
    lines = need(spec / "table.md").read_text().splitlines()
    rows = [line for line in lines[2:] if line.startswith("|")]
    if len(lines) < 3 or not rows:
        raise Missing(f"{spec / 'table.md'} holds no rows")
    return lines[0], rows


def read_values(spec):
    with open(need(spec / "values.csv")) as stream:
        return list(csv.DictReader(stream))


def source_words(row):
    """Where a row's figure comes from, in the datasheet's words: every analog bench holds the
    drawn core's own extraction and the other blocks as schematics (signoff calls that mix a
    schematic run)."""
    if row.startswith("model_"):
        return "model (Icarus) against transistor runs"
    if row in ("logic_bench", "logic_reset"):
        return "RTL in Icarus (reset test: RTL and gate level)"
    if row.startswith("flow_"):
        return "routed sequencer (OpenROAD)"
    if row in ("pdown_run_sequence", "logic_powerdown_after_run", "logic_run_power"):
        return "gate-level sequencer as kit-cell transistors"
    return "extracted core, other blocks schematic"


def spec_rows():
    """(name, about or name) of every row, in the order of signoff's table: the locked limits
    file's rows, then the project's (signoff/devarc.toml)."""
    config = tomllib.loads(need(ROOT / "signoff/devarc.toml").read_text())
    limits = tomllib.loads(need(ROOT / config["include"]).read_text())
    return [(r["name"], r.get("about", r["name"])) for r in limits.get("spec", []) + config.get("spec", [])]


def plot_tuning(spec, out, plt):
    """f against vtune for every code at the three corners: the model's curves (lines) and the
    transistors' band ends from tuning (points)."""
    fig, axes = plt.subplots(1, 3, figsize=(11, 3.6), sharey=True)
    for ax, (corner, vdd) in zip(axes, CORNERS.items()):
        curves = folder_of(spec, "model", corner) / "model_curves.csv"
        with open(need(curves)) as stream:
            rows = list(csv.DictReader(stream))
        if not rows:
            raise Missing(f"{curves} is empty")
        tf = figures(folder_of(spec, "tuning", corner) / "run.log")
        for code in range(8):
            pts = sorted((float(r["vtune_v"]), float(r["f_hz"])) for r in rows if int(r["code"]) == code)
            if not pts:
                raise Missing(f"{curves}: no curve for code {code}")
            line, = ax.plot([p[0] for p in pts], [p[1] / 1e9 for p in pts], lw=1)
            ends = []
            for side, vt in ((0, VT_EDGE), (1, vdd - VT_EDGE)):
                key = f"f_code{code}_side{side}_ghz"
                if key not in tf:
                    raise Missing(f"tuning at {corner}: {key} not printed")
                ends.append((vt, tf[key]))
            ax.plot([e[0] for e in ends], [e[1] for e in ends], "o", ms=3, color=line.get_color())
        ax.axhspan(2.4, 2.4835, color="0.9", zorder=0)
        ax.set_title(corner)
        ax.set_xlabel("vtune (V)")
        ax.grid(alpha=0.3)
    axes[0].set_ylabel("f (GHz)")
    fig.suptitle("Frequency against vtune, codes 0 (top) to 7: model (lines), transistors (points); "
                 "shaded: the BLE band", fontsize=9)
    fig.tight_layout()
    fig.savefig(out, dpi=90)
    plt.close(fig)


def plot_pnoise(spec, values, out, plt):
    """The phase-noise terms at the worst point of the phase-noise row."""
    rows = [v for v in values if v["row"] == "phase_noise"]
    if not rows:
        raise Missing("values.csv has no phase_noise row")
    worst = max(rows, key=lambda v: float(v["value"]))
    f = figures(folder_of(spec, "pnoise", worst["where"]) / "post.log")   # the estimator's output
    names = [("l_white_dbc", "white"), ("l_flicker_dbc", "flicker"), ("l_vcore_dbc", "supply (vcore)"),
             ("l_vtune_dbc", "vtune"), ("l1m_dbc", "total")]
    for key, _ in names:
        if key not in f:
            raise Missing(f"pnoise at {worst['where']}: {key} not printed")
    fig, ax = plt.subplots(figsize=(6, 3.2))
    floor = -130.0   # dBc/Hz, the plot's left edge: each bar runs from it to its term
    ax.barh([n for _, n in names], [f[k] - floor for k, _ in names], left=floor,
            color=["C0", "C1", "C3", "C2", "k"])
    for i, (k, _) in enumerate(names):
        ax.text(f[k] + 0.5, i, f"{f[k]:.1f}", va="center", fontsize=8)
    ax.set_xlim(floor, -95)
    ax.axvline(-106, color="r", lw=1)
    ax.set_xlabel("dBc/Hz at 1 MHz (estimate)")
    ax.set_title(f"Phase-noise terms at the worst point ({worst['where']}); red: the limit", fontsize=9)
    fig.tight_layout()
    fig.savefig(out, dpi=90)
    plt.close(fig)
    return worst["where"], f


def plot_wakeup(spec, out, plt, np):
    """en, vcore, tankp - tankn, ready and out_en of top at typical."""
    wave = folder_of(spec, "top", "typical") / "top_wave.txt"
    d = np.loadtxt(need(wave), skiprows=1)
    if d.ndim != 2 or d.shape[1] < 6:
        raise Missing(f"{wave}: expected time and five columns")
    t = d[:, 0] * 1e9
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(7, 4.2), sharex=True)
    a1.plot(t, d[:, 3], lw=0.3, color="C0", label="tankp - tankn")
    a1.plot(t, d[:, 2], lw=1.2, color="C3", label="vcore")
    a1.set_ylabel("V")
    a1.legend(fontsize=7, loc="lower right")
    a1.grid(alpha=0.3)
    a2.plot(t, d[:, 1], lw=1, label="en")
    a2.plot(t, d[:, 4] + 0.02, lw=1, label="ready")
    a2.plot(t, d[:, 5] - 0.02, lw=1, label="out_en")
    a2.set_ylabel("V")
    a2.set_xlabel("time (ns)")
    a2.legend(fontsize=7, loc="center right")
    a2.grid(alpha=0.3)
    fig.suptitle("Wake-up at typical (top: whole macro, sequencer in Icarus)", fontsize=9)
    fig.tight_layout()
    fig.savefig(out, dpi=90)
    plt.close(fig)


def main(argv):
    if len(argv) != 5:
        print(__doc__, file=sys.stderr)
        return 2
    run, core_run, out_md, plot_dir = Path(argv[1]), Path(argv[2]), Path(argv[3]), Path(argv[4])
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import numpy as np

    spec = need(run / "spec")
    report = json.loads(need(run / "report.json").read_text())
    core_report = json.loads(need(core_run / "report.json").read_text())
    header, rows = read_table(spec)
    values = read_values(spec)
    area = find_area(core_report)
    when = time.strftime("%Y-%m-%d", time.gmtime((run / "report.json").stat().st_mtime))

    plot_dir.mkdir(parents=True, exist_ok=True)
    plot_tuning(spec, plot_dir / "tuning.png", plt)
    pn_where, pn = plot_pnoise(spec, values, plot_dir / "pnoise_terms.png", plt)
    plot_wakeup(spec, plot_dir / "wakeup.png", plt, np)

    out_md.write_text(render(header, rows, values, report, area, when, pn_where, pn, plot_dir, out_md))
    print(f"wrote {out_md} and {plot_dir}/tuning.png, pnoise_terms.png, wakeup.png")
    return 0


def find_area(core_report):
    """The drawn core's area (um^2) from its signoff report."""
    value = core_report.get("figures", {}).get("devarc_core.area_um2")
    if not isinstance(value, (int, float)):
        raise Missing("the core's report.json holds no figure devarc_core.area_um2")
    return float(value)


def render(header, rows, values, report, area, when, pn_where, pn, plot_dir, out_md):
    verdict = report.get("verdict", "")
    if not verdict:
        raise Missing("report.json holds no verdict")
    specs = spec_rows()
    if len(specs) != len(rows):
        raise Missing(f"the configuration has {len(specs)} rows against {len(rows)} in table.md")
    names = [name for name, _ in specs]
    rel = lambda p: str(Path(p).resolve().relative_to(out_md.resolve().parent))
    table = ["| Row | Limit | Worst | Unit | Where | Status | From |", "|---|---|---|---|---|---|---|"]
    for name, line in zip(names, rows):
        cells = [c.strip() for c in re.split(r"(?<!\\)\|", line.strip().strip("|"))]
        if len(cells) != 8:
            raise Missing(f"table.md: unparsed row {line!r}")
        about, limit, worst, unit, where, _, _, status = cells
        if about.replace("\\|", "|") != specs[len(table) - 2][1]:
            raise Missing(f"table.md row {about!r} is not the configuration's row {name}")
        table.append(f"| {about} | {limit} | {worst} | {unit} | {where} | {status} | {source_words(name)} |")
    return TEMPLATE.format(
        when=when, verdict=verdict, table="\n".join(table), area=f"{area:,.0f}",
        pn_where=pn_where, pn_total=pn["l1m_dbc"], pn_white=pn["l_white_dbc"], pn_flicker=pn["l_flicker_dbc"],
        pn_vcore=pn["l_vcore_dbc"], pn_vtune=pn["l_vtune_dbc"],
        tuning=rel(plot_dir / "tuning.png"), pnoise=rel(plot_dir / "pnoise_terms.png"),
        wakeup=rel(plot_dir / "wakeup.png"))


TEMPLATE = """# Devarc datasheet

Generated by `make datasheet` (tools/datasheet.py) from the sign-off run of {when}
(`signoff run signoff/devarc.toml`, verdict {verdict}); do not edit. The plots beside it are
generated by the same command.

Devarc is a 2.4 GHz LC oscillator hard macro for a Bluetooth Low Energy radio on IHP SG13G2:
a tail-less complementary cross-coupled core run from a replica-biased core supply near
Vthn + |Vthp|, a 3-bit cap_cmim band bank and an sg13_hv_svaricap varactor pair, self-biased
output buffers to the divider, a peak detector and comparator that raise ready, and a
SystemVerilog sequencer on a 32 MHz clock. The 2 nH, Q = 10 tank inductor is off the macro.

## Pins

| Pin | Dir | Level | Function |
|---|---|---|---|
| vdda, vdd, vss | supply | 1.62-1.98 V, 1.08-1.32 V, 0 | regulator rail; every other block |
| ibias | in | vdda | 20 uA sunk by the SoC's bias generator; blocked inside in power-down |
| clk32 | in | vdd | 32 MHz reference clock; may run in power-down (one gate at the pin) |
| rst_n | in | vdd | asynchronous reset, active low |
| en | in | vdd | enable, asynchronous to clk32 |
| code[2:0] | in | vdd | band code: 0 no bank capacitor (highest f), 7 all; may step in RUN |
| vtune | in | 0.2 V to vdd - 0.2 V | fine tuning from the loop filter (10 kohm source assumed) |
| tankp, tankn | analog | | the off-macro 2 nH inductor, between them |
| outp, outn | out | vdd | buffered clock to the divider input stage, held low while gated |
| ready, fault | out | vdd | output ungated; no oscillation within the timeout |

## Sequence

The sequencer counts clk32 cycles (31.25 ns):

| State | Outputs high | Leaves |
|---|---|---|
| OFF | none; the clock inside is stopped | en high (synchronised by two flops) |
| REG | reg_en, fast_en (start-up level of the core supply, reference filter precharged) | after 8 cycles |
| CORE | reg_en, fast_en, kick (first cycle), det_en | ready_a synchronised high; after 16 cycles to FAULT |
| SETTLE | reg_en, fast_en, run_lvl, det_en (the reference at the running level) | after 2 cycles |
| RUN | reg_en, run_lvl, det_en, out_en, ready | en low |
| STOP | out_en and ready fall, then det_en, then reg_en | after 3 cycles to OFF |
| FAULT | reg_en, det_en, fault; outputs gated | en low |

A synchronised en low sends every state but OFF to STOP. Use: hold rst_n low until the
supplies are up, raise en, wait for ready (or fault), then use outp/outn.

## Results

Each figure is the worst over the locked corners (typical tt 1.2/1.8 V 27 C; slow ss
1.08/1.62 V -40 C with res, cap, hbt wcs; fast ff 1.32/1.98 V 85 C with bcs), and over codes and
mismatch samples where a row has them, from the run named above; "Where" names the run's point
(its folder under build/signoff/devarc/spec/BENCH/). "From" says what the figure comes from: the
drawn core's own extraction with the other blocks as schematics (signoff's status calls such a
mixed run "schematic"), the gate-level sequencer as kit-cell transistors, the RTL in Icarus, the
sequencer routed by OpenROAD, or the real-number model compared with transistor runs.

{table}

## Tuning

![frequency against vtune]({tuning})

## Phase noise

The estimate (impulse sensitivity function from charge injections in one transient, noise
densities from .noise at frozen points of the cycle; Hajimiri and Lee, "A General Theory of
Phase Noise in Electrical Oscillators", sections III-IV). At its worst point ({pn_where}):
total {pn_total:.1f} dBc/Hz at 1 MHz; white {pn_white:.1f}, flicker {pn_flicker:.1f}, supply
(vcore) {pn_vcore:.1f}, vtune {pn_vtune:.1f} dBc/Hz.

![phase-noise terms]({pnoise})

## Wake-up

![wake-up at typical]({wakeup})

## Layout

The core (pairs, bank, varactor, kick) is drawn: {area} um^2
(layout/devarc_core.py, `make layout`). The other blocks are schematics.

![core layout](devarc_core_layout.png)
"""

if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except Missing as exc:
        print(f"datasheet: {exc}", file=sys.stderr)
        sys.exit(1)
