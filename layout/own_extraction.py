# devarc_core own extraction: Magic's netlist of the layout, with the kit's varicaps added by name
#
# Magic has no sg13_hv_svaricap device, so signoff extracts no cell that holds one. The layout is
# extracted here without the varicaps' device layers (their metal stays), checked by signoff against
# the schematic without XVAR1/XVAR2, and the two varicaps are put back on their nets under their
# schematic names, so that the benches' altermod on xvar1/xvar2 finds them.
import os
import re
import subprocess
import sys

import klayout.db as db

CELL = "devarc_core"
WORK = "build/extracted/novar"
OUT = f"build/extracted/{CELL}_own.spice"
KEPT = {8}  # Metal1: the varicaps' gate bars and well contact, part of the tank and vtune wiring

os.makedirs(WORK, exist_ok=True)

# layout: the varicap cells keep only their metal
layout = db.Layout()
layout.read(f"build/gds/{CELL}.gds")
varicaps = [c for c in layout.each_cell() if c.name.startswith("SVaricap")]
if not varicaps:
    sys.exit("no SVaricap cell in the layout")
for cell in varicaps:
    for index in layout.layer_indexes():
        if layout.get_info(index).layer not in KEPT:
            cell.shapes(index).clear()
layout.write(f"{WORK}/{CELL}.gds")

# schematic: the same circuit without the varicaps
text = open(f"ip/{CELL}.sp").read()
varlines = re.findall(r"(?im)^(xvar\d+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sg13_hv_svaricap\s+(.*)$", text)
if len(varlines) != 2:
    sys.exit(f"expected two sg13_hv_svaricap instances in ip/{CELL}.sp, found {len(varlines)}")
open(f"{WORK}/{CELL}.sp", "w").write(re.sub(r"(?im)^xvar\d+\s.*sg13_hv_svaricap.*\n", "", text))

# a configuration for signoff extract alone: the corners are not used
open(f"{WORK}/novar.toml", "w").write(f"""kind = "analog"
kit = "ihp-sg13g2"
[[corner]]
name = "typical"
process = "tt"
vdd = 1.2
temp = 27
[library]
cells = ["{CELL}"]
layout = "{WORK}/{CELL}.gds"
schematic = "{WORK}/{CELL}.sp"
""")
run = subprocess.run(["signoff", "extract", f"{WORK}/novar.toml", CELL, "--to", WORK], capture_output=True, text=True)
print(run.stdout + run.stderr, end="")
if run.returncode:
    sys.exit("signoff extract failed")

# Magic writes a device for each finger. The fingers of a schematic MOS whose nets are all named
# here become that one device again, under its schematic name (areas and perimeters summed), so
# that a bench's @n.xdut.xc.xmn1.nsg13_lv_nmos[gm] finds it. Bank switches, whose nets Magic
# cannot tell apart, are merged by their nets alone.
netlist = open(f"{WORK}/{CELL}.spice").read()
mos = re.compile(r"^(X\S+) (\S+) (\S+) (\S+) (\S+) (sg13_lv_[np]mos) (.*)$", re.M)
nets = set(re.findall(r"\S+", netlist.split(f".subckt {CELL}", 1)[1].split("\n", 1)[0]))
nets |= {n for line in netlist.splitlines() if not line.startswith("*") for n in line.split()[1:5]}
wanted = re.findall(r"(?im)^(xm\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)\s", text)
fingers = mos.findall(netlist)
SCALE = {"m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def value(rest, key):
    number, unit = re.search(rf"(?:^| ){key}=([\d.e+-]+)([munpf]?)", rest).groups()
    return float(number) * SCALE.get(unit, 1.0)


def merge(name, d, g, s_, b, model, mine):
    """the fingers in mine become one device: the kit's fringe capacitance is per device
    (cfrw scales with 1/ng), so fingers left apart count it once a finger"""
    global netlist
    area = {"d": 0.0, "s": 0.0}
    perim = {"d": 0.0, "s": 0.0}
    for f in mine:
        first, second = ("d", "s") if f[1] == d else ("s", "d")
        area[first] += value(f[6], "ad"); perim[first] += value(f[6], "pd")
        area[second] += value(f[6], "as"); perim[second] += value(f[6], "ps")
    w = sum(value(f[6], "w") for f in mine)
    length = value(mine[0][6], "l")
    card = (f"{name} {d} {g} {s_} {b} {model} w={w * 1e6:.4g}u l={length * 1e6:.4g}u ng={len(mine)} "
            f"ad={area['d'] * 1e12:.6g}p pd={perim['d'] * 1e6:.6g}u as={area['s'] * 1e12:.6g}p ps={perim['s'] * 1e6:.6g}u pre_layout=0")
    lines = netlist.split("\n")
    drop = {" ".join(f) for f in mine}
    kept = [line for line in lines if line not in drop]
    if len(lines) - len(kept) != len(mine):
        sys.exit(f"could not merge the fingers of {name}")
    at = kept.index(next(line for line in kept if line.startswith(".subckt"))) + 1
    netlist = "\n".join(kept[:at] + [card] + kept[at:])


for name, d, g, s_, b, model in wanted:
    if name.upper() in ("XMS",) or not {d, g, s_, b} <= nets:
        continue
    mine = [f for f in fingers if f[5] == model and f[2] == g and f[4] == b and {f[1], f[3]} == {d, s_} and d != s_]
    if not mine:
        continue
    merge(name.upper(), d, g, s_, b, model, mine)
    fingers = [f for f in fingers if f not in mine]

# the bank switches: fingers on the same four nets become one device, named after the first
groups = {}
for f in fingers:
    if f[1] != f[3]:
        groups.setdefault((f[5], f[2], f[4], frozenset((f[1], f[3]))), []).append(f)
for (model, g, b, ds), mine in groups.items():
    if len(mine) > 1:
        d, s_ = mine[0][1], mine[0][3]
        merge(mine[0][0], d, g, s_, b, model, mine)

# the extraction with the varicaps back, before the .ends of the core
cards = "".join(f"{name.upper()} {a} {b} {c} {d} sg13_hv_svaricap {rest.strip()}\n" for name, a, b, c, d, rest in varlines)
head, ends, tail = netlist.rpartition(f".ends {CELL}")
if not ends:
    sys.exit(f"no .ends {CELL} in {WORK}/{CELL}.spice")
open(OUT, "w").write(f"* {CELL}: Magic's extraction of the layout without its varicaps, with XVAR1/XVAR2 added by name\n"
                     + head + cards + ends + tail)
print(f"wrote {OUT}")
