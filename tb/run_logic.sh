#!/usr/bin/env bash
# run_logic.sh: compiles and runs the sequencer's self-checking Icarus bench
# (tb/seq_tb.sv around rtl/vastapline_seq.sv) and prints its figures:
#   failures = N, unknown_outputs = N, cpu_s = N
# Exits non-zero, printing no figure, when iverilog or vvp is missing, the
# bench does not compile, vvp fails, or the bench does not reach its end.
# Called by `make -C tb logic` (`make logic` from the project's root).
set -u
here=$(cd "$(dirname "$0")" && pwd)
root=$(dirname "$here")
out=$root/build/logic
IVERILOG=${IVERILOG:-iverilog}
VVP=${VVP:-vvp}

die() {
  echo "logic: $*" >&2
  exit 1
}

for tool in "$IVERILOG" "$VVP"; do
  command -v "$tool" >/dev/null 2>&1 || die "$tool not found (Icarus Verilog is needed)"
done
mkdir -p "$out" || die "cannot make $out"
rm -f "$out/seq_tb.vvp" "$out/compile.log" "$out/sim.log"

cpu=0
# timed LOG CMD...: runs CMD with its output in LOG, adds its CPU seconds
# (user + system) to cpu, and returns its status.
timed() {
  local log=$1 tf=$out/time.txt rc
  shift
  { TIMEFORMAT='%3U %3S'; time "$@" >"$log" 2>&1; } 2>"$tf"
  rc=$?
  cpu=$(awk -v c="$cpu" 'NF == 2 { c += $1 + $2 } END { printf "%.3f", c }' "$tf")
  return $rc
}

if ! timed "$out/compile.log" "$IVERILOG" -g2012 -Wall -o "$out/seq_tb.vvp" -s seq_tb \
     "$here/seq_tb.sv" "$root/rtl/vastapline_seq.sv"; then
  cat "$out/compile.log" >&2
  die "the bench does not compile"
fi
if [ -s "$out/compile.log" ]; then
  cat "$out/compile.log"
fi

timed "$out/sim.log" "$VVP" -n "$out/seq_tb.vvp"
rc=$?
# The figures count only when the bench reached its end: each figure line once,
# then the end line, and vvp exited cleanly.
if [ $rc -ne 0 ] ||
   [ "$(grep -c '^seq_tb: end$' "$out/sim.log")" != 1 ] ||
   [ "$(grep -cE '^failures = [0-9]+$' "$out/sim.log")" != 1 ] ||
   [ "$(grep -cE '^unknown_outputs = [0-9]+$' "$out/sim.log")" != 1 ]; then
  grep -vE '^(failures|unknown_outputs) = ' "$out/sim.log" >&2
  die "the bench did not reach its end (vvp status $rc)"
fi
grep -vE '^(failures|unknown_outputs) = |^seq_tb: end$|\$finish called' "$out/sim.log"
grep -E '^(failures|unknown_outputs) = [0-9]+$' "$out/sim.log"
echo "cpu_s = $cpu"
