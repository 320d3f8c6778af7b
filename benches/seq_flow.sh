#!/usr/bin/env bash
# seq_flow: devarc_seq through the kit's stock OpenROAD flow; router violations, slack at slow and fast
set -euo pipefail
fail() { echo "seq_flow: $*" >&2; exit 1; }

# setup: the run folder holds every output, and the tools' settings, caches and scratch
[[ -n ${SIGNOFF_DIR:-} ]] || fail "SIGNOFF_DIR not set"
root=$(cd "$(dirname "$0")/.." && pwd)
out=$(mkdir -p "$SIGNOFF_DIR" && cd "$SIGNOFF_DIR" && pwd)
kit=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell
py=${PYTHON_EXE:-python3}
for t in make openroad iverilog vvp "$py"; do command -v "$t" > /dev/null || fail "$t not found"; done
for f in "$FLOW_HOME/Makefile" "$kit/verilog/sg13g2_stdcell.v" "$kit/verilog/sg13g2_udp.v" \
         "$kit/cdl/sg13g2_stdcell.cdl" "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py"; do
  [[ -f $f ]] || fail "$f not found"
done
"$py" -c 'import klayout.db' 2> /dev/null || fail "$py has no klayout module"
rm -rf "$out/orfs" "$out/sta" "$out/gl" "$out/lvs" "$out/env"
mkdir -p "$out/sta" "$out/gl" "$out/lvs" "$out/env/tmp" "$out/env/run"
chmod 700 "$out/env/run"
export HOME=$out/env TMPDIR=$out/env/tmp XDG_RUNTIME_DIR=$out/env/run

# flow: ORFS's Makefile where it lies, from the given netlist to the final GDS (a make above
# this one must not pass its flags on)
orfs() {
  (cd "$out" && env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make --no-print-directory \
     -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/rtl/flow/config.mk" WORK_HOME="$out/orfs" "$@")
}
# synthesis: the netlist of make build (rtl/devarc_seq_synth.tcl onto the kit's cells); the
# flow's own yosys run stopped inside ABC in two CI runs under a full load (doc/failures.md)
gl=$root/build/seq/devarc_seq_gl.v
[[ -f $gl ]] || fail "$gl not found (make build)"
orfs finish SYNTH_NETLIST_FILES="$gl" > "$out/flow.log" 2>&1 || fail "the flow failed, see $out/flow.log"
res=$out/orfs/results/ihp-sg13g2/devarc_seq/base
for f in 6_final.odb 6_final.spef 6_final.v 6_final.gds; do
  [[ -s $res/$f ]] || fail "$res/$f missing or empty"
done

# one number after LABEL on exactly one line of FILE
pick() {
  local v
  v=$(sed -nE "s/^$2 (-?[0-9]+(\.[0-9]+)?)\$/\1/p" "$1")
  [[ $(grep -cE "^$2 " "$1") == 1 && -n $v ]] || fail "no single '$2 <number>' in $1"
  echo "$v"
}

# router: its last count in the log, and the final report listing as many
rlog=$out/orfs/logs/ihp-sg13g2/devarc_seq/base/5_2_route.log
rrpt=$out/orfs/reports/ihp-sg13g2/devarc_seq/base/5_route_drc.rpt
route=$(sed -nE 's/^\[INFO DRT-0199\] +Number of violations = ([0-9]+)\.$/\1/p' "$rlog" | tail -1)
[[ -n $route && -f $rrpt ]] || fail "no final violation count in $rlog, or no $rrpt"
[[ $(grep -c '^violation type:' "$rrpt" || true) == "$route" ]] || fail "$rrpt and $rlog disagree"

# slack: each of the flow's corners alone, on the flow's OpenRCX parasitics
declare -A setup hold derate
for c in slow fast; do
  C=${c^^}
  lib=$(orfs "print-${C}_LIB_FILES" | sed -n "s/^${C}_LIB_FILES: //p") || fail "make print-${C}_LIB_FILES failed"
  [[ -f $lib ]] || fail "no single Liberty file for corner $c: '$lib'"
  mkdir -p "$out/sta/$c"
  STA_ODB=$res/6_final.odb STA_LIB=$lib STA_SDC=$root/rtl/flow/constraint.sdc \
  STA_SPEF=$res/6_final.spef STA_DIR=$out/sta/$c \
    openroad -no_init -no_splash -threads 1 -exit "$root/rtl/flow/sta.tcl" > "$out/sta/$c/sta.log" 2>&1 \
    || fail "STA at $c failed, see $out/sta/$c/sta.log"
  setup[$c]=$(pick "$out/sta/$c/sta.log" 'worst slack max')
  hold[$c]=$(pick "$out/sta/$c/sta.log" 'worst slack min')
  # derate: the one global early and late pair the timer holds; the figure is the smaller
  sdc=$out/sta/$c/applied.sdc
  early=$(pick "$sdc" 'set_timing_derate -early')
  late=$(pick "$sdc" 'set_timing_derate -late')
  [[ $(grep -c '^set_timing_derate' "$sdc") == 2 ]] || fail "derates other than one early and late pair in $sdc"
  derate[$c]=$(awk -v e="$early" -v l="$late" 'BEGIN { e = 100 * (1 - e); l = 100 * (l - 1); printf "%.4g\n", e < l ? e : l }')
done
[[ ${derate[slow]} == "${derate[fast]}" ]] || fail "the corners hold different derates"

# routed netlist: the flow's `make lvs` fails as installed; two checks stand in for it. The
# sequencer's Icarus benches run on 6_final.v against the kit's cell models (zero delay)
echo "note: make lvs fails as installed; in its place the Icarus benches on the routed netlist and the kit's KLayout LVS of the final GDS against it"
for tb in tb_devarc_seq tb_devarc_seq_reset; do
  iverilog -g2012 -DGL -o "$out/gl/$tb.vvp" -s $tb "$root/rtl/tb/$tb.sv" "$res/6_final.v" \
    "$kit/verilog/sg13g2_stdcell.v" "$kit/verilog/sg13g2_udp.v" > "$out/gl/$tb.msg" 2>&1 \
    || fail "$tb does not compile on the routed netlist, see $out/gl/$tb.msg"
  vvp -n "$out/gl/$tb.vvp" > "$out/gl/$tb.log" 2>&1 || fail "$tb stopped, see $out/gl/$tb.log"
  [[ $(pick "$out/gl/$tb.log" 'failures =') == 0 ]] || fail "$tb fails on the routed netlist"
done
[[ $(pick "$out/gl/tb_devarc_seq_reset.log" 'unknown_outputs =') == 0 ]] || fail "unknown outputs after reset"

# routed layout: the kit's KLayout LVS of 6_final.gds against that netlist as kit cells, in deep
# mode (flat mode merges the cells' pin labels into the top's port names)
LVS_ODB=$res/6_final.odb LVS_CDL=$kit/cdl/sg13g2_stdcell.cdl LVS_OUT=$out/lvs/devarc_seq.cdl \
  openroad -no_init -no_splash -threads 1 -exit "$root/rtl/flow/cdl.tcl" > "$out/lvs/cdl.log" 2>&1 \
  || fail "write_cdl failed, see $out/lvs/cdl.log"
cat "$out/lvs/devarc_seq.cdl" "$kit/cdl/sg13g2_stdcell.cdl" > "$out/lvs/devarc_seq_cells.cdl"
"$py" "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py" --layout="$res/6_final.gds" \
  --netlist="$out/lvs/devarc_seq_cells.cdl" --topcell=devarc_seq --run_mode=deep \
  --run_dir="$out/lvs/run" > "$out/lvs/lvs.log" 2>&1 || fail "the LVS deck stopped, see $out/lvs/lvs.log"
grep -q 'Comparison mode: PASS (netlists match)' "$out/lvs/lvs.log" || fail "LVS does not match, see $out/lvs/lvs.log"

echo "route_violations = $route"
echo "setup_slack_slow_ns = ${setup[slow]}"
echo "hold_slack_slow_ns = ${hold[slow]}"
echo "setup_slack_fast_ns = ${setup[fast]}"
echo "hold_slack_fast_ns = ${hold[fast]}"
echo "derate_pct = ${derate[slow]}"
