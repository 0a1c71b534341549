#!/usr/bin/env bash
# Icarus reset test of rx_logic. `make logic` compiles it once into
# build/logic/reset.vvp (reset_test.sh --build IMAGE); RTL_DIR points the test
# at another copy of rtl/, which it compiles for itself.
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
image=$root/build/logic/reset.vvp

work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

compile() {
    local rtl=$1 target=$2
    shopt -s nullglob
    local sources=("$rtl"/*.sv)
    if [ ${#sources[@]} -eq 0 ]; then
        echo "reset test: no SystemVerilog in $rtl" >&2
        return 1
    fi
    if ! iverilog -g2012 -o "$target" "$root/tests/logic/reset_bench.sv" "${sources[@]}" \
            2>"$work/compile.log"; then
        cat "$work/compile.log" >&2
        return 1
    fi
}

# Compile only
if [ "${1:-}" = --build ]; then
    if [ $# -ne 2 ]; then
        echo "usage: reset_test.sh [--build IMAGE]" >&2
        exit 1
    fi
    mkdir -p "$(dirname "$2")"
    compile "$root/rtl" "$2"
    exit
fi

if [ -n "${RTL_DIR:-}" ]; then
    image=$work/reset.vvp
    compile "$RTL_DIR" "$image"
elif [ ! -f "$image" ]; then
    echo "reset test: $image is not built; run make logic" >&2
    exit 1
else
    stale=$(find "$root/rtl" "$root/tests/logic/reset_bench.sv" -name '*.sv' -newer "$image" -print -quit)
    if [ -n "$stale" ]; then
        echo "reset test: $stale is newer than $image; run make logic" >&2
        exit 1
    fi
fi
vvp -n "$image" >"$work/reset.log"

# The figure must come from the bench's own last line
line=$(grep -E '^reset_unknown_outputs = [0-9]+$' "$work/reset.log" || true)
if [ -z "$line" ]; then
    cat "$work/reset.log" >&2
    echo "reset test: the bench printed no count" >&2
    exit 1
fi
grep -v '^reset_unknown_outputs' "$work/reset.log" >&2 || true
echo "$line"
