# seq_bench: the sequencer around the real-number model (rtl/tb/tb_devarc_seq_model.sv) in Icarus
# Two runs in $SIGNOFF_DIR (by hand: build/seq_bench), both with the fixed parameter file
# rtl/tb/seq_bench_params.txt: the core as fitted, and a core that never starts (gm_scale 0 added).
# Prints their figures and failures = the sum; exits non-zero when a compile or a run fails, a run
# ends without $finish or a count is missing (failures above 0 are a figure, not an error).
set -euo pipefail
ROOT="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
OUT="${SIGNOFF_DIR:-$ROOT/build/seq_bench}"
mkdir -p "$OUT"
[ -n "${PDK_ROOT:-}" ] || { echo "seq_bench: PDK_ROOT is not set"; exit 1; }
KIT="$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
PARAMS="$ROOT/rtl/tb/seq_bench_params.txt"
LIMITS="$ROOT/signoff/devarc.limits.toml"
# the RTL instantiates sg13g2_and3_1 (the clock pin's gate): the kit's own cell models
SRC=("$ROOT/rtl/tb/tb_devarc_seq_model.sv" "$ROOT/model/devarc_model.sv" "$ROOT/rtl/devarc_seq.sv"
     "$KIT/sg13g2_stdcell.v" "$KIT/sg13g2_udp.v")
for f in "${SRC[@]}" "$PARAMS" "$LIMITS"; do
  [ -f "$f" ] || { echo "seq_bench: $f not found"; exit 1; }
done
for t in iverilog vvp python3; do command -v "$t" >/dev/null || { echo "seq_bench: $t not found"; exit 1; }; done

# the limits of the wakeup_time and wakeup_amplitude rows, read where they stand
read -r T_ON_MAX AMP_ERR_MAX < <(python3 - "$LIMITS" <<'EOF'
import sys, tomllib
with open(sys.argv[1], "rb") as f:
    spec = tomllib.load(f).get("spec", [])
out = []
for name in ("wakeup_time", "wakeup_amplitude"):
    rows = [r for r in spec if r.get("name") == name]
    if len(rows) != 1 or "max" not in rows[0]:
        sys.exit(f"seq_bench: no single {name} row with a max in the limits file")
    out.append(str(float(rows[0]["max"])))
print(" ".join(out))
EOF
) || true
[ -n "${AMP_ERR_MAX:-}" ] || { echo "seq_bench: the limits of wakeup_time and wakeup_amplitude not read"; exit 1; }

# the kit's models draw many warnings about their specify blocks: show only the project's
if ! iverilog -g2012 -Wall -s tb_devarc_seq_model -o "$OUT/seq_bench.vvp" "${SRC[@]}" 2> "$OUT/compile.log"; then
  cat "$OUT/compile.log"; echo "seq_bench: compile failed"; exit 1
fi
grep -v "^$KIT/" "$OUT/compile.log" || true

# the core that never starts: the same parameters, the excess gain scaled to nothing (the last
# line of a name wins)
{ cat "$PARAMS"; printf '\n# a core that never starts: no excess gain\ngm_scale 0\n'; } > "$OUT/nostart.params"
cp "$PARAMS" "$OUT/start.params"

total=0
for run in start nostart; do
  args=("+devarc_params=$OUT/$run.params" "+t_on_max_ns=$T_ON_MAX" "+amp_err_max_pct=$AMP_ERR_MAX")
  [ "$run" = nostart ] && args+=(+nostart)
  rc=0
  vvp -n "$OUT/seq_bench.vvp" "${args[@]}" > "$OUT/$run.log" 2>&1 || rc=$?
  # messages, then figures; only the counted lines are read as figures
  grep -vE '^[a-z_0-9]+ = ' "$OUT/$run.log" | sed "s/^/$run: /" || true
  [ "$rc" -eq 0 ] || { echo "seq_bench: the $run run exited with $rc"; exit 1; }
  grep -q '\$finish called' "$OUT/$run.log" || { echo "seq_bench: the $run run ended without \$finish"; exit 1; }
  # vvp reports run-time errors ($error, VVP ERROR) and still exits 0
  if grep -qE '(^|[^_])(ERROR|FATAL)' "$OUT/$run.log"; then echo "seq_bench: the $run run reported an error"; exit 1; fi
  nf=$(grep -cE '^failures = [0-9]+$' "$OUT/$run.log" || true)
  [ "$nf" -eq 1 ] || { echo "seq_bench: the $run run printed $nf 'failures = N' lines, not one"; exit 1; }
  grep -E '^[a-z_0-9]+ = ' "$OUT/$run.log" | grep -v '^failures = ' || true
  n=$(sed -n 's/^failures = \([0-9]*\)$/\1/p' "$OUT/$run.log")
  echo "failures_$run = $n"
  total=$((total + n))
done
echo "failures = $total"
