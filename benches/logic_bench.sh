#!/bin/bash
# ==============================================================================
#  logic_bench.sh       scenarios around the IP model and the reset test
# ==============================================================================
# Arguments are passed to the scenario run, for example +model_params=FILE or
# +scenario=NAME.
set -u

root=$(pwd)
build=${SIGNOFF_DIR:-$root/build/logic_bench}
mkdir -p "$build" || exit 1

fail() {
    echo "logic_bench: ERROR $*" >&2
    exit 1
}

# One figure line, exactly once
figure() {
    local name=$1 log=$2 lines
    lines=$(grep -E "^$name = [0-9]+$" "$log")
    [ "$(printf '%s\n' "$lines" | grep -c .)" = 1 ] || fail "no single '$name' line in $log"
    printf '%s\n' "$lines" | sed "s/^$name = //"
}

command -v iverilog > /dev/null || fail "iverilog not found"
command -v vvp > /dev/null || fail "vvp not found"
for file in model/sources.f model/ip_model.sv rtl/synth_logic.sv tests/logic/bench_ip.sv \
            tests/logic/reset_test.sv; do
    [ -f "$file" ] || fail "$file missing"
done

# Scenarios around the model
iverilog -g2012 -o "$build/bench_ip.vvp" -s bench_ip -f model/sources.f \
    tests/logic/bench_ip.sv rtl/*.sv > "$build/bench_ip.compile.log" 2>&1 \
    || fail "bench_ip did not compile, see $build/bench_ip.compile.log"
vvp -n "$build/bench_ip.vvp" "$@" > "$build/bench_ip.log" 2>&1 \
    || fail "bench_ip stopped, see $build/bench_ip.log"
grep -E '^FAIL ' "$build/bench_ip.log" >&2
failures=$(figure failures "$build/bench_ip.log") || exit 1

# Reset test on the logic alone
iverilog -g2012 -o "$build/reset_test.vvp" -s reset_test rtl/*.sv tests/logic/reset_test.sv \
    > "$build/reset_test.compile.log" 2>&1 \
    || fail "reset_test did not compile, see $build/reset_test.compile.log"
vvp -n "$build/reset_test.vvp" > "$build/reset_test.log" 2>&1 \
    || fail "reset_test stopped, see $build/reset_test.log"
unknown=$(figure reset_unknown_outputs "$build/reset_test.log") || exit 1

echo "failures = $failures"
echo "reset_unknown_outputs = $unknown"

# CPU of the simulators and wall time. times runs in this shell, because in a
# command substitution it would report the subshell's own children.
times > "$build/times.log"
child=$(sed -n 2p "$build/times.log")
cpu=$(awk -v line="$child" 'BEGIN {
    n = split(line, t, " ")
    if (n != 2) exit 1
    for (i = 1; i <= 2; i++) { split(t[i], p, "m"); sub("s", "", p[2]); sum += p[1] * 60 + p[2] }
    printf "%.1f", sum }') || fail "unreadable times line: $child"
echo "# measure logic: $cpu s in simulators, $SECONDS s of wall time" >&2
