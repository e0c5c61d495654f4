#!/bin/bash
# Logic bench: reset test of whelk_ctrl in Icarus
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

reset_test || exit 1

# The self-checking Verilator bench around the loop model runs here as the
# second step and prints failures and checks.
