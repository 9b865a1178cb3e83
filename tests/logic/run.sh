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
