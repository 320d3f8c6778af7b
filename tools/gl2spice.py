#!/usr/bin/env python3
"""Convert a flat yosys gate-level netlist of kit standard cells into one SPICE subcircuit.

    gl2spice.py NETLIST.v KIT.spice OUT.sp [--top MODULE] [--name SUBCKT] [--supplies vdd vss]

The netlist is what `write_verilog -noattr` gives after synthesis: scalar ports (splitnets
-ports), scalar or escaped wires, and cell instances with named pin connections. The subcircuit
has the module's ports in the module's order, then the supplies. Each instance's nets are
written in the port order of the kit's .subckt line for that cell (the kit order differs from the
Verilog pin order, e.g. sg13g2_dfrbpq_1 is Q CLK D RESET_B VDD VSS); VDD and VSS go to the
supplies. A constant on a pin goes to the supply of its value (synthesis should have put tie
cells there; their count is reported). Anything else fails loudly: an assign, a vector
declaration, a cell that the kit's SPICE lacks, a pin the cell does not have, a cell pin left
without a connection, a module or file that is missing.
"""
import argparse
import re
import sys


class NetlistError(Exception):
    pass


def read_kit_ports(spice_text):
    """{cell: [port, ...]} from the .subckt lines of the kit's SPICE (continuations joined)."""
    cells = {}
    lines = spice_text.splitlines()
    i = 0
    while i < len(lines):
        line = lines[i]
        if line.lower().startswith('.subckt'):
            words = line.split()
            while i + 1 < len(lines) and lines[i + 1].startswith('+'):
                i += 1
                words += lines[i][1:].split()
            ports = [w for w in words[2:] if '=' not in w]
            cells[words[1]] = ports
        i += 1
    return cells


_TOKEN = re.compile(r"""
    (?P<esc>\\\S+)                  # escaped identifier, ends at white space
  | (?P<const>\d*'[bBhHdD][0-9a-fA-FxXzZ_]+)
  | (?P<id>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<num>\d+)
  | (?P<sym>[().,;:\[\]=#{}])
""", re.VERBOSE)


def tokenize(text):
    text = re.sub(r'/\*.*?\*/', ' ', text, flags=re.S)
    text = re.sub(r'//[^\n]*', ' ', text)
    pos, toks = 0, []
    while True:
        while pos < len(text) and text[pos].isspace():
            pos += 1
        if pos >= len(text):
            return toks
        m = _TOKEN.match(text, pos)
        if not m:
            raise NetlistError('cannot read the netlist at: %r' % text[pos:pos + 40])
        kind = m.lastgroup
        val = m.group(kind)
        if kind == 'esc':
            val = val[1:]          # the name without its backslash
        toks.append((kind, val))
        pos = m.end()


def parse(text, top=None):
    """Return (module name, [ports], [(cell, instance, {pin: net or const})])."""
    try:
        return _parse(text, top)
    except IndexError:
        raise NetlistError('the netlist ends early') from None


def _parse(text, top):
    toks = tokenize(text)
    i = 0

    def expect(val):
        nonlocal i
        if i >= len(toks) or toks[i][1] != val:
            got = toks[i][1] if i < len(toks) else 'end of file'
            raise NetlistError('expected %r, found %r' % (val, got))
        i += 1

    modules = {}
    while i < len(toks):
        if toks[i] != ('id', 'module'):
            raise NetlistError('expected module, found %r' % (toks[i][1],))
        i += 1
        name = toks[i][1]
        i += 1
        ports = []
        if toks[i][1] == '(':
            i += 1
            while toks[i][1] != ')':
                if toks[i][1] != ',':
                    ports.append(toks[i][1])
                i += 1
            i += 1
        expect(';')
        insts = []
        while toks[i] != ('id', 'endmodule'):
            kind, word = toks[i]
            if word in ('input', 'output', 'inout', 'wire'):
                i += 1
                if toks[i][1] == '[':
                    raise NetlistError('vector declaration in %s: run splitnets first' % name)
                while toks[i][1] != ';':
                    i += 1
                i += 1
            elif word == 'assign':
                raise NetlistError('assign in %s: insert buffers (insbuf) before writing' % name)
            elif kind in ('id', 'esc'):
                cell = word
                i += 1
                if toks[i][1] == '#':
                    raise NetlistError('parameterised instance of %s' % cell)
                inst = toks[i][1]
                i += 1
                expect('(')
                conns = {}
                while toks[i][1] != ')':
                    if toks[i][1] == ',':
                        i += 1
                        continue
                    expect('.')
                    pin = toks[i][1]
                    i += 1
                    expect('(')
                    net = None
                    if toks[i][1] != ')':
                        k, net = toks[i]
                        if k == 'const':
                            net = ('const', net)
                        i += 1
                        if toks[i][1] == '[':
                            raise NetlistError('bit select on %s.%s: run splitnets' % (inst, pin))
                    expect(')')
                    if pin in conns:
                        raise NetlistError('pin %s of %s connected twice' % (pin, inst))
                    conns[pin] = net
                expect(')')
                expect(';')
                insts.append((cell, inst, conns))
            else:
                raise NetlistError('unexpected %r in %s' % (word, name))
        i += 1
        modules[name] = (ports, insts)
    if not modules:
        raise NetlistError('no module in the netlist')
    if top is None:
        if len(modules) != 1:
            raise NetlistError('several modules: give --top')
        top = next(iter(modules))
    if top not in modules:
        raise NetlistError('module %s not in the netlist' % top)
    ports, insts = modules[top]
    return top, ports, insts


def spice_name(name, used, taken):
    """A SPICE-safe, unique net name for a Verilog name (escaped names carry [ ] . etc.)."""
    if name in used:
        return used[name]
    base = re.sub(r'[^A-Za-z0-9_]', '_', name)
    cand, k = base, 1
    while cand.lower() in taken:
        cand = '%s_%d' % (base, k)
        k += 1
    used[name] = cand
    taken.add(cand.lower())
    return cand


def convert(netlist_text, kit_text, top=None, name=None, supplies=('vdd', 'vss')):
    kit = read_kit_ports(kit_text)
    top, ports, insts = parse(netlist_text, top)
    vdd, vss = supplies
    used, taken = {}, {vdd.lower(), vss.lower()}
    # names that are plain SPICE already keep their name; only the others are changed
    plain = set(ports)
    for _, _, conns in insts:
        plain.update(n for n in conns.values() if isinstance(n, str))
    for n in sorted(plain):
        if re.fullmatch(r'[A-Za-z_][A-Za-z0-9_]*', n):
            if n.lower() in taken:
                raise NetlistError('net %s clashes with a supply or another net (SPICE ignores case)' % n)
            used[n] = n
            taken.add(n.lower())
    for p in ports:
        if spice_name(p, used, taken) != p:
            raise NetlistError('port %s is no plain SPICE name' % p)
    out = ['* %s: gate-level %s of kit standard cells, written by tools/gl2spice.py'
           % (name or top, top),
           '.subckt %s %s %s %s' % (name or top, ' '.join(ports), vdd, vss)]
    ties = 0
    inst_used, inst_taken = {}, set()
    for cell, inst, conns in insts:
        if cell not in kit:
            raise NetlistError('cell %s (%s) is not in the kit SPICE' % (cell, inst))
        kports = kit[cell]
        for pin in conns:
            if pin not in kports or pin in ('VDD', 'VSS'):
                raise NetlistError('%s has no signal pin %s (instance %s)' % (cell, pin, inst))
        nets = []
        for p in kports:
            if p == 'VDD':
                nets.append(vdd)
            elif p == 'VSS':
                nets.append(vss)
            elif p not in conns:
                raise NetlistError('pin %s of %s (%s) is not connected' % (p, inst, cell))
            elif conns[p] is None:
                nets.append(spice_name('nc_%s_%s' % (inst, p), used, taken))   # open output
            elif isinstance(conns[p], tuple):
                val = conns[p][1].split("'")[1][1:].lstrip('_')
                if val not in ('0', '1'):
                    raise NetlistError('constant %s on %s.%s' % (conns[p][1], inst, p))
                nets.append(vdd if val == '1' else vss)
                ties += 1
            else:
                nets.append(spice_name(conns[p], used, taken))
        out.append('X%s %s %s' % (spice_name(inst, inst_used, inst_taken), ' '.join(nets), cell))
    out.append('.ends %s' % (name or top))
    return '\n'.join(out) + '\n', len(insts), ties


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument('netlist')
    ap.add_argument('kit_spice')
    ap.add_argument('out')
    ap.add_argument('--top')
    ap.add_argument('--name')
    ap.add_argument('--supplies', nargs=2, default=['vdd', 'vss'])
    a = ap.parse_args(argv)
    try:
        with open(a.netlist) as f:
            net = f.read()
        with open(a.kit_spice) as f:
            kit = f.read()
        text, n, ties = convert(net, kit, a.top, a.name, tuple(a.supplies))
    except (OSError, NetlistError) as e:
        print('gl2spice: %s' % e, file=sys.stderr)
        return 1
    with open(a.out, 'w') as f:
        f.write(text)
    print('gl2spice: %d instances -> %s%s' % (n, a.out,
          ', %d constant pins on the rails' % ties if ties else ''))
    return 0


if __name__ == '__main__':
    sys.exit(main())
