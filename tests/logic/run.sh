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
exit $status
