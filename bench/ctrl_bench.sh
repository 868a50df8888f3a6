#!/bin/sh
# Controller around the real-number model with the hand-made typical parameter file, one Icarus run.
# A run that does not reach its summary fails; failed checks are reported, not a failed exit.
set -u
cd "$(dirname "$0")/.."
run=${SIGNOFF_DIR:-build/ctrl_bench}
params=tests/cases/typical_handmade.params
mkdir -p "$run"

if ! iverilog -g2012 -s ctrl_bench_tb -o "$run/ctrl_bench.vvp" \
     bench/ctrl_bench_tb.sv model/lanta_model.sv rtl/lanta_ctrl.sv > "$run/build.log" 2>&1; then
  cat "$run/build.log"
  echo "ctrl_bench: Icarus build failed" >&2
  exit 1
fi
grep -v 'sorry: constant selects' "$run/build.log"

vvp -n "$run/ctrl_bench.vvp" "+params=$params" > "$run/sim.log" 2>&1
status=$?
grep -v '^failures = \|^checks = ' "$run/sim.log"

failures=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$run/sim.log")
checks=$(sed -n 's/^checks = \([0-9][0-9]*\)$/\1/p' "$run/sim.log")
if [ $status -ne 0 ] || [ -z "$failures" ] || [ -z "$checks" ]; then
  echo "ctrl_bench: the simulation did not reach its summary" >&2
  exit 1
fi
echo "failures = $failures"
echo "checks = $checks"
