#!/bin/sh
# ==============================================================================
#  run.sh               compile and run the logic unit testbenches
# ==============================================================================
set -u
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
build=${LOGIC_BUILD:-$root/build/logic}
mkdir -p "$build"

status=0
for bench in "$here"/tb_*.sv; do
    name=$(basename "$bench" .sv)
    if ! iverilog -g2012 -Wall -I "$here" -o "$build/$name.vvp" -s "$name" "$root"/rtl/*.sv "$bench" \
            > "$build/$name.compile.log" 2>&1; then
        echo "$name: compile failed"
        cat "$build/$name.compile.log"
        status=1
        continue
    fi
    result=$(vvp -n "$build/$name.vvp" 2>&1)
    code=$?
    summary=$(printf '%s\n' "$result" | grep -E '^[0-9]+ passed, [0-9]+ failed$' | tail -n 1)
    printf '%s\n' "$result" | grep -E '^FAIL'
    echo "$name: ${summary:-no summary}"
    if [ $code -ne 0 ] || [ -z "$summary" ] || ! printf '%s\n' "$summary" | grep -q ', 0 failed$'; then
        status=1
    fi
done

# Synthesis
# Yosys must map synth_logic without a latch. The cell and flip-flop counts
# are printed for the record.
if command -v yosys > /dev/null; then
    if yosys -q -p "read_slang $root/rtl/*.sv; synth -top synth_logic; tee -q -o $build/synth_stat.txt stat; select -assert-none t:\$dlatch t:\$_DLATCH_*" \
            > "$build/synth.log" 2>&1; then
        cells=$(awk '$2 == "cells" { print $1; exit }' "$build/synth_stat.txt")
        flops=$(awk '$2 ~ /^\$_(S?DFF|DFFE|SDFFE|SDFFCE|ALDFF|DFFSR)/ { total += $1 } END { print total + 0 }' "$build/synth_stat.txt")
        echo "synth_logic: $cells cells, $flops flip-flops, no latch"
    else
        echo "synth_logic: synthesis failed or a latch was found, see $build/synth.log"
        status=1
    fi
else
    echo "synth_logic: yosys not found"
    status=1
fi

# Logic bench script
# A short scenario must give both figures at 0, while a garbled parameter file,
# an unknown scenario and a tree without the model must each stop the script.
bench_build=$build/logic_bench
expected=$(printf 'failures = 0\nreset_unknown_outputs = 0')
figures=$(cd "$root" && SIGNOFF_DIR=$bench_build \
          bash benches/logic_bench.sh +scenario=bank_high 2> /dev/null)
if [ $? -ne 0 ] || [ "$figures" != "$expected" ]; then
    echo "logic_bench: short run failed"
    status=1
else
    echo "logic_bench: short run gave both figures"
fi

refused=1
for args in "+scenario=nokind" \
            "+scenario=bank_high +model_params=$root/tests/cases/logic_garbled_params.txt"; do
    if (cd "$root" && SIGNOFF_DIR=$bench_build bash benches/logic_bench.sh $args > /dev/null 2>&1); then
        echo "logic_bench: '$args' did not stop the script"
        refused=0
    fi
done

bare=$build/bare_tree
rm -rf "$bare"
mkdir -p "$bare/benches"
cp "$root/benches/logic_bench.sh" "$bare/benches/"
if (cd "$bare" && bash benches/logic_bench.sh > /dev/null 2>&1); then
    echo "logic_bench: a tree without the model did not stop the script"
    refused=0
fi
if [ $refused = 1 ]; then
    echo "logic_bench: bad inputs refused"
else
    status=1
fi

exit $status
