#!/usr/bin/env bash
# run_logic.sh: compiles and runs the logic's self-checking Icarus benches and
# prints their figures, summed over both:
#   tb/seq_tb.sv   around rtl/vastapline_seq.sv  (wake-up sequencer)
#   tb/code_tb.sv  around rtl/vastapline_code.sv (frequency-code row)
#   failures = N, unknown_outputs = N, cpu_s = N
# It also elaborates rtl/vastapline_logic.sv (the flow's top, both modules).
# Exits non-zero, printing no figure, when iverilog or vvp is missing, a bench
# or the top does not compile, vvp fails, or a bench does not reach its end.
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
rm -f "$out"/*.vvp "$out"/*.log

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

# The flow's top: both modules elaborate together.
if ! timed "$out/top_compile.log" "$IVERILOG" -g2012 -Wall -o "$out/vastapline_logic.vvp" \
     -s vastapline_logic "$root/rtl/vastapline_logic.sv" "$root/rtl/vastapline_seq.sv" \
     "$root/rtl/vastapline_code.sv"; then
  cat "$out/top_compile.log" >&2
  die "rtl/vastapline_logic.sv does not compile"
fi

failures=0
unknown=0
# bench NAME RTL: compiles tb/NAME.sv with RTL, runs it, and adds its figures.
bench() {
  local name=$1 rtl=$2 log=$out/$1.log rc f u
  if ! timed "$out/${name}_compile.log" "$IVERILOG" -g2012 -Wall -o "$out/$name.vvp" -s "$name" \
       "$here/$name.sv" "$rtl"; then
    cat "$out/${name}_compile.log" >&2
    die "$name does not compile"
  fi
  if [ -s "$out/${name}_compile.log" ]; then
    cat "$out/${name}_compile.log"
  fi
  timed "$log" "$VVP" -n "$out/$name.vvp"
  rc=$?
  # The figures count only when the bench reached its end: each figure line
  # once, then the end line, and vvp exited cleanly.
  if [ $rc -ne 0 ] ||
     [ "$(grep -c "^$name: end\$" "$log")" != 1 ] ||
     [ "$(grep -cE '^failures = [0-9]+$' "$log")" != 1 ] ||
     [ "$(grep -cE '^unknown_outputs = [0-9]+$' "$log")" != 1 ]; then
    grep -vE '^(failures|unknown_outputs) = ' "$log" >&2
    die "$name did not reach its end (vvp status $rc)"
  fi
  grep -vE "^(failures|unknown_outputs) = |^$name: end\$|\\\$finish called" "$log"
  f=$(sed -nE 's/^failures = ([0-9]+)$/\1/p' "$log")
  u=$(sed -nE 's/^unknown_outputs = ([0-9]+)$/\1/p' "$log")
  echo "$name: failures $f, unknown_outputs $u"
  failures=$((failures + f))
  unknown=$((unknown + u))
}

bench seq_tb "$root/rtl/vastapline_seq.sv"
bench code_tb "$root/rtl/vastapline_code.sv"

echo "failures = $failures"
echo "unknown_outputs = $unknown"
echo "cpu_s = $cpu"
