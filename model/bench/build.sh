#!/usr/bin/env bash
# Verilator build of the logic bench: rx_logic with the real-number models.
# Usage: build.sh PROGRAM [RTL folder]; the objects go to PROGRAM's folder.
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
if [ $# -lt 1 ] || [ $# -gt 2 ]; then
    echo "usage: build.sh PROGRAM [RTL folder]" >&2
    exit 1
fi
program=$(realpath -m "$1")
rtl=${2:-$root/rtl}
folder=$(dirname "$program")
mkdir -p "$folder"
rm -rf "$folder/obj_dir" "$program"

# Packages ahead of the modules that import them
shopt -s nullglob
sources=("$rtl"/*_pkg.sv)
for file in "$rtl"/*.sv; do
    case $file in *_pkg.sv) ;; *) sources+=("$file") ;; esac
done
if [ ${#sources[@]} -eq 0 ]; then
    echo "logic bench: no SystemVerilog in $rtl" >&2
    exit 1
fi
models=("$root"/model/rnm/rnm_params.sv "$root"/model/rnm/rnm_random.sv "$root"/model/rnm/rnm_pi_map.sv)
for file in "$root"/model/rnm/*.sv; do
    case " ${models[*]} " in *" $file "*) ;; *) models+=("$file") ;; esac
done

# Loops stay loops, which keeps the C++ small; never -march=native
if ! verilator --binary --timing -Wno-fatal -Wno-lint -Wno-style --unroll-count 1 --unroll-stmts 1 \
        --top-module logic_bench -Mdir "$folder/obj_dir" -o logic_bench \
        -MAKEFLAGS "OPT_GLOBAL=-O1 OPT_FAST=-O1 OPT_SLOW=-O0" \
        "${models[@]}" "${sources[@]}" "$root/model/bench/bench_measure.sv" "$root/model/bench/logic_bench.sv" \
        >"$folder/build.log" 2>&1; then
    tail -40 "$folder/build.log" >&2
    echo "logic bench: the Verilator build failed, see $folder/build.log" >&2
    exit 1
fi
mv "$folder/obj_dir/logic_bench" "$program"
