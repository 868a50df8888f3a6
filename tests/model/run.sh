#!/bin/sh
# MODEL_RUN names the run folder (build/model by default)
set -u
cd "$(dirname "$0")/../.."
run=${MODEL_RUN:-build/model}
case=tests/cases/typical_handmade.params
sources="tests/model/lanta_model_tb.sv model/lanta_model.sv rtl/lanta_ctrl.sv"
passed=0
failed=0

pass() {
  passed=$((passed + 1))
  echo "pass: $1"
}

fail() {
  failed=$((failed + 1))
  echo "FAIL: $1"
}

rm -rf "$run"
mkdir -p "$run"

for tool in iverilog vvp verilator; do
  command -v "$tool" >/dev/null || fail "$tool is not installed"
done

# parameter files derived from the hand-made case
sed 's/^jitter_ps .*/jitter_ps 0/' "$case" > "$run/quiet.params"
grep -v '^law 17 ' "$case" > "$run/missing_law.params"
grep -v '^cal_com_ps ' "$case" > "$run/missing_scalar.params"
{ cat "$case"; echo "tap_odd_ps 27.6"; } > "$run/repeated.params"
sed 's/^law 30 \([^ ]*\) /law 30 \1x /' "$case" > "$run/garbled_number.params"
sed 's/^ring8_ps .*/ring8_ps 960 ps/' "$case" > "$run/extra_field.params"
sed 's/^cal_bit 4 /cal_bit 4.5 /' "$case" > "$run/garbled_index.params"
grep -q '^law 30 .*x ' "$run/garbled_number.params" || fail "garbled parameter file not made"

# builds
iverilog -g2012 -o "$run/icarus.vvp" $sources > "$run/icarus.build.log" 2>&1 \
  || fail "Icarus build (see $run/icarus.build.log)"
grep -v 'sorry: constant selects' "$run/icarus.build.log"
verilator --binary --timing -j 2 --top-module lanta_model_tb -Mdir "$run/verilator" -o tb \
  $sources > "$run/verilator.build.log" 2>&1 \
  || fail "Verilator build (see $run/verilator.build.log)"

simulate() {
  if [ "$1" = icarus ]; then
    shift
    vvp -n "$run/icarus.vvp" "$@"
  else
    shift
    "$run/verilator/tb" "$@"
  fi
}

# a run that must pass its own checks
expect_pass() {
  name=$1
  shift
  for sim in icarus verilator; do
    log="$run/$sim.$name.log"
    if simulate $sim "$@" > "$log" 2>&1 && grep -q ' checks, 0 failed' "$log"; then
      pass "$sim $name"
    else
      fail "$sim $name (see $log)"
      grep '^FAIL' "$log"
    fi
  done
}

# a run that must stop with the given message
expect_stop() {
  name=$1
  message=$2
  shift 2
  for sim in icarus verilator; do
    log="$run/$sim.$name.log"
    if ! simulate $sim "$@" > "$log" 2>&1 && grep -q "$message" "$log"; then
      pass "$sim $name stops: $message"
    else
      fail "$sim $name does not stop with '$message' (see $log)"
    fi
  done
}

quiet="+params=$run/quiet.params +sigma=0"

expect_pass load +test=load "+params=$case"
expect_pass launch +test=launch $quiet
expect_pass foldback +test=foldback $quiet
expect_pass rings +test=rings $quiet
expect_pass path_p +test=path_p $quiet
expect_pass macro +test=macro "+params=$case"

expect_stop no_file "cannot open parameter file" +test=load "+params=$run/none.params"
expect_stop no_name "no parameter file" +test=load
expect_stop missing_law "law 17 is missing" +test=load "+params=$run/missing_law.params"
expect_stop missing_scalar "cal_com_ps is missing" +test=load "+params=$run/missing_scalar.params"
expect_stop repeated "tap_odd_ps is repeated" +test=load "+params=$run/repeated.params"
expect_stop garbled_number "is not a number" +test=load "+params=$run/garbled_number.params"
expect_stop extra_field "ring8_ps takes 1 fields" +test=load "+params=$run/extra_field.params"
expect_stop garbled_index "'4.5' is not an index" +test=load "+params=$run/garbled_index.params"

# jitter: none without it, the same draw for the same seed in both simulators, another for another seed
expect_pass jitter_off +test=jitter $quiet
expect_pass jitter_seed7 +test=jitter "+params=$case" +sigma=0.05 +seed=7
expect_pass jitter_seed8 +test=jitter "+params=$case" +sigma=0.05 +seed=8
for sim in icarus verilator; do
  simulate $sim +test=jitter "+params=$case" +sigma=0.05 +seed=7 > "$run/$sim.jitter_again.log" 2>&1
done

digest() {
  grep '^jitter digest' "$run/$1.$2.log" 2>/dev/null
}

first=$(digest icarus jitter_seed7)
if [ -n "$first" ] && [ "$first" = "$(digest icarus jitter_again)" ] \
   && [ "$first" = "$(digest verilator jitter_seed7)" ] && [ "$first" = "$(digest verilator jitter_again)" ]; then
  pass "seed 7 gives one jitter sequence twice in Icarus and in Verilator"
else
  fail "seed 7 jitter sequences differ or are missing"
fi
if [ -n "$first" ] && [ -n "$(digest icarus jitter_seed8)" ] && [ "$first" != "$(digest icarus jitter_seed8)" ]; then
  pass "seeds 7 and 8 give different jitter sequences"
else
  fail "seeds 7 and 8 give the same or no jitter sequence"
fi

grep -h '^macro:' "$run/icarus.macro.log" "$run/verilator.macro.log" 2>/dev/null

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
