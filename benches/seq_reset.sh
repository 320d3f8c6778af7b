# seq_reset: the sequencer's reset test (rtl/tb/tb_devarc_seq_reset.sv) in Icarus, on the RTL and on the gate-level netlist
# In $SIGNOFF_DIR (by hand: build/seq_reset). The netlist is build/seq/devarc_seq_gl.v (make build).
# Prints unknown_outputs (both runs' sum) and each run's counts; exits non-zero when a compile or a
# run fails, a run ends without $finish or a count is missing, and, once all is printed, when an
# output was not low in reset (the test's other check, which no row reads).
set -euo pipefail
ROOT="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
OUT="${SIGNOFF_DIR:-$ROOT/build/seq_reset}"
mkdir -p "$OUT"
[ -n "${PDK_ROOT:-}" ] || { echo "seq_reset: PDK_ROOT is not set"; exit 1; }
KIT="$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
TB="$ROOT/rtl/tb/tb_devarc_seq_reset.sv"
RTL="$ROOT/rtl/devarc_seq.sv"
GL="$ROOT/build/seq/devarc_seq_gl.v"
# the RTL instantiates sg13g2_and3_1 (the clock pin's gate) and the netlist is kit cells: the
# kit's own cell models for both
CELLS=("$KIT/sg13g2_stdcell.v" "$KIT/sg13g2_udp.v")
for f in "$TB" "$RTL" "$GL" "${CELLS[@]}"; do [ -f "$f" ] || { echo "seq_reset: $f not found"; exit 1; }; done
for t in iverilog vvp; do command -v "$t" >/dev/null || { echo "seq_reset: $t not found"; exit 1; }; done

unknown=0
notlow=0
for run in rtl gl; do
  if [ "$run" = rtl ]; then design=("$RTL"); flags=(); else design=("$GL"); flags=(-DGL -Wno-timescale); fi
  # the kit's models draw many warnings about their specify blocks: show only the project's
  if ! iverilog -g2012 -Wall "${flags[@]}" -s tb_devarc_seq_reset -o "$OUT/$run.vvp" "$TB" "${design[@]}" \
       "${CELLS[@]}" 2> "$OUT/compile_$run.log"; then
    cat "$OUT/compile_$run.log"; echo "seq_reset: the $run compile failed"; exit 1
  fi
  grep -v "^$KIT/" "$OUT/compile_$run.log" | sed "s/^/$run: /" || true

  rc=0
  vvp -n "$OUT/$run.vvp" > "$OUT/$run.log" 2>&1 || rc=$?
  grep -vE '^(unknown_outputs|failures) = ' "$OUT/$run.log" | sed "s/^/$run: /" || true
  [ "$rc" -eq 0 ] || { echo "seq_reset: the $run run exited with $rc"; exit 1; }
  grep -q '\$finish called' "$OUT/$run.log" || { echo "seq_reset: the $run run ended without \$finish"; exit 1; }
  # vvp reports run-time errors ($error, VVP ERROR) and still exits 0
  if grep -qE '(^|[^_])(ERROR|FATAL)' "$OUT/$run.log"; then echo "seq_reset: the $run run reported an error"; exit 1; fi
  for k in unknown_outputs failures; do
    n=$(grep -cE "^$k = [0-9]+\$" "$OUT/$run.log" || true)
    [ "$n" -eq 1 ] || { echo "seq_reset: the $run run printed $n '$k = N' lines, not one"; exit 1; }
  done
  u=$(sed -n 's/^unknown_outputs = \([0-9]*\)$/\1/p' "$OUT/$run.log")
  f=$(sed -n 's/^failures = \([0-9]*\)$/\1/p' "$OUT/$run.log")
  echo "unknown_outputs_$run = $u"
  echo "not_low_in_reset_$run = $f"
  unknown=$((unknown + u))
  notlow=$((notlow + f))
done
echo "unknown_outputs = $unknown"
[ "$notlow" -eq 0 ] || { echo "seq_reset: $notlow samples of an output not low in reset"; exit 1; }
