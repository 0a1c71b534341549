#!/usr/bin/env bash
# Logic bench around the real-number models, or with +params and +eye the model's eye alone.
# RTL_DIR and MODEL_PARAMS_DIR point it at other RTL and parameter files.
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
rtl=${RTL_DIR:-$root/rtl}
work=${SIGNOFF_DIR:-$root/build/verilator}/logic_bench
params_dir=${MODEL_PARAMS_DIR:-$root/build/model}
sample=$root/tests/cases/model_params_typical.txt
started=$(date +%s)
mkdir -p "$work"
rm -rf "$work/obj_dir" "$work/logic_bench" "$work"/*.log "$work"/*.txt

# Plusargs of the eye run or the trace run, checked first
trace=""
if [ $# -gt 0 ]; then
    eye=""
    for argument in "$@"; do
        case $argument in
            +trace=*) trace=${argument#+trace=} ;;
            +eye=*) eye=${argument#+eye=} ;;
            +params=*|+codes=*|+ctle1=*|+ctle2=*|+seed=*|+ppm=*|+delay_ps=*|+divider_state=*) ;;
            *) echo "logic bench: $argument is not a plusarg of the eye or trace run" >&2; exit 1 ;;
        esac
    done
    if [ -n "$trace" ]; then
        if [ -n "$eye" ] || ! printf '%s\n' "$@" | grep -q '^+params='; then
            echo "logic bench: the trace run needs +params=FILE and +trace=FILE, and no +eye" >&2
            exit 1
        fi
    elif [ -z "$eye" ] || ! printf '%s\n' "$@" | grep -q '^+params='; then
        echo "logic bench: the eye run needs +params=FILE and +eye=FILE" >&2
        exit 1
    fi
fi

# Program
# `make logic` builds it once from rtl/, and every run and corner shares it.
# Other RTL (RTL_DIR) is built here, into the run's own folder.
if [ -n "${RTL_DIR:-}" ]; then
    binary=$work/logic_bench
    "$root/model/bench/build.sh" "$binary" "$rtl"
else
    binary=$root/build/logic/logic_bench
    if [ ! -x "$binary" ]; then
        echo "logic bench: $binary is not built; run make logic" >&2
        exit 1
    fi
    stale=$(find "$root/rtl" "$root/model/rnm" "$root/model/bench" -name '*.sv' -newer "$binary" -print -quit)
    if [ -n "$stale" ]; then
        echo "logic bench: $stale is newer than $binary; run make logic" >&2
        exit 1
    fi
fi

# One training at the given parameters, traced
if [ -n "$trace" ]; then
    if ! "$binary" +case=train "$@" +seed=1 >"$work/trace.log" 2>&1 \
            || ! grep -q '^case train pass:' "$work/trace.log" || [ ! -s "$trace" ]; then
        cat "$work/trace.log" >&2
        echo "logic bench: the traced training failed, see $work/trace.log" >&2
        exit 1
    fi
    grep -E '^(case|figure) train ' "$work/trace.log"
    exit
fi

# The model's eye alone: 32 PRBS7 periods after lock, each instant with 15
# grid points either side
if [ $# -gt 0 ]; then
    if ! "$binary" +case=eye +eye_start_ns=1e9 +eye_bits=4064 +eye_phases=31 "$@" >"$work/eye.log" 2>&1 \
            || ! grep -q '^case eye pass:' "$work/eye.log"; then
        cat "$work/eye.log" >&2
        echo "logic bench: the eye run failed, see $work/eye.log" >&2
        exit 1
    fi
    grep -E '^case eye ' "$work/eye.log"
    (cd "$root" && python3 -m model.eye_model "$eye")
    exit
fi

# Parameter files: the characterisation's corners where they exist, else the sample
corners=()
for corner in typical slow fast cold; do
    if [ -f "$params_dir/params_$corner.txt" ]; then
        corners+=("$corner:$params_dir/params_$corner.txt")
    fi
done
if [ ${#corners[@]} -eq 0 ]; then
    echo "logic bench: no characterised parameters in $params_dir; typical from the hand-written sample"
    corners=("typical:$sample")
fi
typical=$sample
for entry in "${corners[@]}"; do
    [ "${entry%%:*}" = typical ] && typical=${entry#*:}
done

# A front-end offset beyond the coarse trim and the DACs together
sed -e 's/^frontend_offset_mv .*/frontend_offset_mv 200/' "$typical" >"$work/params_offset.txt"
grep -q '^frontend_offset_mv 200$' "$work/params_offset.txt" || {
    echo "logic bench: $typical has no frontend_offset_mv line" >&2; exit 1; }

# Eyes narrow at the middle codes: CTLE2 4 with the values of CTLE2 0, no
# peaking, and CTLE1 4 at a sixteenth of its gain, so the search must leave both
awk 'NR == FNR { if ($1 ~ /^ctle2_[a-z_]+\[0\]$/) { key = $1; sub(/\[0\]$/, "", key); code_0[key] = $2 }; next }
     $1 ~ /^ctle2_[a-z_]+\[4\]$/ { key = $1; sub(/\[4\]$/, "", key); if (key in code_0) { print $1, code_0[key]; changed++; next } }
     $1 == "ctle1_dc_gain[4]" { print $1, $2 / 16; changed++; next }
     { print }
     END { if (changed != 5) exit 1 }' "$typical" "$typical" >"$work/params_middle.txt" || {
    echo "logic bench: $typical lacks a CTLE line of code 0 or 4" >&2; exit 1; }

# Cases: name, then the plusargs
cases=()
for entry in "${corners[@]}"; do
    cases+=("train_${entry%%:*}|+case=train +params=${entry#*:} +seed=1 +codes=$work/codes_${entry%%:*}.txt")
done
for delay in 15.625 31.25 46.875; do
    cases+=("delay_${delay}|+case=train +params=$typical +seed=2 +delay_ps=$delay")
done
cases+=("ppm_plus_200|+case=train +params=$typical +seed=3 +ppm=200")
cases+=("ppm_minus_200|+case=train +params=$typical +seed=4 +ppm=-200")
cases+=("middle_narrow|+case=train +params=$work/params_middle.txt +seed=9")
cases+=("cal_fail|+case=cal_fail +params=$work/params_offset.txt +seed=5")
cases+=("no_bias|+case=no_bias +params=$typical +seed=6 +no_bias")
cases+=("no_clock|+case=no_clock +params=$typical +seed=7 +no_clock")
cases+=("reset|+case=reset +params=$typical +seed=8")
for state in $(seq 0 15); do
    cases+=("divider_$state|+case=lock +params=$typical +seed=$((20 + state)) +divider_state=$state")
done

# Run
failures=0
broken=0
for entry in "${cases[@]}"; do
    name=${entry%%|*}
    read -r -a arguments <<<"${entry#*|}"
    log=$work/$name.log
    if ! "$binary" "${arguments[@]}" >"$log" 2>&1; then
        echo "case $name broken: the run exited with an error, see $log"
        broken=$((broken + 1))
        continue
    fi
    verdicts=$(grep -E '^case [a-z_0-9]+ (pass|fail):' "$log" || true)
    if [ -z "$verdicts" ]; then
        echo "case $name broken: no verdict, see $log"
        broken=$((broken + 1))
        continue
    fi
    if grep -q '^case [a-z_0-9]* fail:' <<<"$verdicts"; then
        failures=$((failures + 1))
        echo "$name: FAIL ${verdicts#case * fail: }"
    else
        echo "$name: pass ${verdicts#case * pass: }"
    fi
    grep -E '^figure ' "$log" | sed "s/^figure [a-z_0-9]* /  /" || true
done

# The code chosen at +-200 ppm must be the one chosen at 0 ppm
code_of() {
    grep -E "^figure [a-z_0-9]+ ctle$2 " "$work/$1.log" 2>/dev/null | awk '{print $4}' | tail -1
}
reference="$(code_of train_typical 1),$(code_of train_typical 2)"
ppm_tracked=200
for name in ppm_plus_200 ppm_minus_200; do
    chosen="$(code_of $name 1),$(code_of $name 2)"
    if ! grep -q "^case [a-z_0-9]* pass:" "$work/$name.log" 2>/dev/null; then
        ppm_tracked=0
    elif [ "$chosen" != "$reference" ]; then
        echo "$name: FAIL CTLE1,CTLE2 $chosen against $reference at 0 ppm"
        failures=$((failures + 1))
        ppm_tracked=0
    fi
done
echo "CTLE1,CTLE2 at 0, +200 and -200 ppm: $reference $(code_of ppm_plus_200 1),$(code_of ppm_plus_200 2)" \
     "$(code_of ppm_minus_200 1),$(code_of ppm_minus_200 2)"

# The search must leave middle codes whose eyes are narrow
if grep -q "^case [a-z_0-9]* pass:" "$work/middle_narrow.log" 2>/dev/null; then
    chosen="$(code_of middle_narrow 1),$(code_of middle_narrow 2)"
    if [ "$(code_of middle_narrow 1)" = 4 ] || [ "$(code_of middle_narrow 2)" = 4 ]; then
        echo "middle_narrow: FAIL CTLE1,CTLE2 $chosen keeps a middle code with a narrow eye"
        failures=$((failures + 1))
    fi
fi

if [ "$broken" -ne 0 ]; then
    echo "logic bench: $broken case(s) could not run; no figures" >&2
    exit 1
fi

# Figures of the typical training, when it got that far
dither=$(grep -E '^figure train dither_ps ' "$work/train_typical.log" | awk '{print $4}' || true)
mean=$(grep -E '^figure train mean_code ' "$work/train_typical.log" | awk '{print $4}' || true)
if [ -n "$dither" ] && [ -n "$mean" ]; then
    echo "codes of the typical training ($work/codes_typical.txt):"
    sed 's/^/  /' "$work/codes_typical.txt"
    echo "cdr_dither_ps = $dither"
    echo "pi_mean_code = $mean"
fi
echo "bench wall time $(( $(date +%s) - started )) s"
echo "ppm_tracked = $ppm_tracked"
echo "failures = $failures"
