#!/bin/bash
# Logic bench: reset test of whelk_ctrl in Icarus, the sweep of the TDC calibration over
# slips near simple fractions of the divided period, then the self-checking bench around
# the loop model
set -u

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/logic}
mkdir -p "$work" || exit 1

for tool in iverilog vvp; do
    command -v $tool >/dev/null 2>&1 || { echo "logic.sh: $tool not found" >&2; exit 1; }
done

# Reset test. The count is printed only from a run that exited cleanly and
# reached its last line, so a crash or a cut-off run prints no figure.
reset_test() {
    local log="$work/reset.log" count
    iverilog -g2012 -Wno-timescale -o "$work/reset.vvp" \
        "$root/tests/rtl/tb_reset.sv" "$root"/rtl/*.sv >"$work/reset_compile.log" 2>&1 \
        || { cat "$work/reset_compile.log" >&2; echo "logic.sh: reset test compile failed" >&2; return 1; }
    (cd "$work" && vvp -n reset.vvp) >"$log" 2>&1 \
        || { cat "$log" >&2; echo "logic.sh: reset test run failed" >&2; return 1; }
    grep -qx 'reset test complete' "$log" \
        || { cat "$log" >&2; echo "logic.sh: reset test did not finish" >&2; return 1; }
    count=$(sed -n 's/^unknown output bits: \([0-9][0-9]*\) of [0-9][0-9]*$/\1/p' "$log")
    [ "$(printf '%s\n' "$count" | grep -c .)" -eq 1 ] \
        || { cat "$log" >&2; echo "logic.sh: no single count in the reset log" >&2; return 1; }
    echo "reset_unknowns = $count"
}

# Sweep of tdc_cal over slips 1/q + d. The figures are printed only from a run that
# exited cleanly and reached its last line, each exactly once.
lanes_sweep() {
    local log="$work/lanes.log" name value
    iverilog -g2012 -Wno-timescale -o "$work/lanes.vvp" "$root/tests/rtl/tb_tdc_lanes.sv" \
        "$root/rtl/tdc_cal.sv" "$root/rtl/restoring_divider.sv" >"$work/lanes_compile.log" 2>&1 \
        || { cat "$work/lanes_compile.log" >&2; echo "logic.sh: lanes sweep compile failed" >&2; return 1; }
    (cd "$work" && vvp -n lanes.vvp) >"$log" 2>&1 \
        || { cat "$log" >&2; echo "logic.sh: lanes sweep run failed" >&2; return 1; }
    grep -qx 'lanes sweep complete' "$log" \
        || { cat "$log" >&2; echo "logic.sh: lanes sweep did not finish" >&2; return 1; }
    grep -E '^(miss|no r):' "$log" >&2
    for name in tdc_lanes_runs tdc_lanes_error_max_pct tdc_lanes_error_rms_pct tdc_lanes_misses \
            tdc_lanes_failures tdc_lanes_cycles_max; do
        value=$(sed -n "s/^$name = \([0-9][0-9.]*\)$/\1/p" "$log")
        [ "$(printf '%s\n' "$value" | grep -c .)" -eq 1 ] \
            || { echo "logic.sh: no single $name in the lanes sweep log" >&2; return 1; }
        echo "$name = $value"
    done
}

# Self-checking bench around the loop model. Its case lines go to the log
# and stderr. The two figures are printed only from a run that exited cleanly
# with one of each and as many case lines as checks, so a crash prints none.
model_bench() {
    local bench="$root/build/bin/whelk_logic" log="$work/model_bench.log" failures checks cases
    [ -x "$bench" ] || { echo "logic.sh: $bench not built (make build)" >&2; return 1; }
    "$bench" "$root/tests/cases/logic_tt.txt" >"$log" 2>"$work/model_bench_figures.log" \
        || { cat "$log" "$work/model_bench_figures.log" >&2; echo "logic.sh: model bench failed" >&2; return 1; }
    cat "$log" "$work/model_bench_figures.log" >&2
    failures=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$log")
    checks=$(sed -n 's/^checks = \([0-9][0-9]*\)$/\1/p' "$log")
    cases=$(grep -c -E '^(PASS|MISS) ' "$log")
    [ "$(printf '%s\n' "$failures" | grep -c .)" -eq 1 ] && [ "$(printf '%s\n' "$checks" | grep -c .)" -eq 1 ] \
        || { echo "logic.sh: no single failures and checks count from the model bench" >&2; return 1; }
    [ "$cases" -eq "$checks" ] && [ "$(grep -c '^MISS ' "$log")" -eq "$failures" ] \
        || { echo "logic.sh: model bench counts disagree with its case lines" >&2; return 1; }
    echo "failures = $failures"
    echo "checks = $checks"
}

# CPU time of this shell and every child it waited for, from bash's times.
# times must run in this shell, since a pipe would run it in a fresh child.
cpu_minutes() {
    times >"$work/times.txt" || return 1
    awk '{ for (i = 1; i <= NF; i++) { split($i, part, "m"); sub("s", "", part[2]); total += part[1] * 60 + part[2] } }
        END { if (NR != 2) exit 1; printf "cpu_minutes = %.2f\n", total / 60 }' "$work/times.txt"
}

# figures only once every step has run
reset=$(reset_test) || exit 1
lanes=$(lanes_sweep) || exit 1
model=$(model_bench) || exit 1
printf '%s\n%s\n%s\n' "$reset" "$lanes" "$model"
cpu_minutes || { echo "logic.sh: no CPU time from times" >&2; exit 1; }
