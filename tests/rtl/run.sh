#!/bin/sh
# Runs one logic bench in Icarus: tests/rtl/run.sh NAME (pi_filter, gain_norm,
# lock_detect, lock_window, closed_loop, dither, band_track, track_shift, dvfs_table,
# dither_loop, band_search, edge_counter, gain_cal, tdc_cal, regs, whelk_ctrl,
# table_fill, restore, coarse_bypass, bypass or all).
# Exits non-zero on any failure.
set -u

here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
work=${RTL_TEST_DIR:-$root/build/rtl_tests}
tool=${WHELK_LOOP_DESIGN:-$root/build/bin/whelk_loop_design}
rtl="$root/rtl/pi_filter.sv $root/rtl/gain_norm.sv $root/rtl/lock_detect.sv $root/rtl/dither.sv $root/rtl/band_track.sv $root/rtl/track_shift.sv $root/rtl/dvfs_table.sv"
ctrl=$(ls "$root"/rtl/*.sv)

command -v iverilog >/dev/null 2>&1 || { echo "run.sh: iverilog not found" >&2; exit 2; }
command -v vvp >/dev/null 2>&1 || { echo "run.sh: vvp not found" >&2; exit 2; }
mkdir -p "$work" || exit 2

# compile, run, and demand both a zero status and a clean summary line
bench() {
    name=$1
    shift
    log="$work/$name.log"
    iverilog -g2012 -Wall -Wno-timescale -I "$here" -o "$work/$name.vvp" "$@" || { echo "$name: compile failed"; return 1; }
    (cd "$work" && vvp -n "$name.vvp") >"$log" 2>&1
    status=$?
    cat "$log"
    if [ $status -ne 0 ]; then
        echo "$name: simulation exited with $status"
        return 1
    fi
    if ! grep -Eq '^[0-9]+ passed, 0 failed$' "$log" || grep -q '^FAIL' "$log"; then
        echo "$name: no clean summary"
        return 1
    fi
    echo "$name: pass"
}

# expected gains from the z-domain design tool, one case a line
gain_cases() {
    [ -x "$tool" ] || { echo "run.sh: $tool not built" >&2; return 1; }
    : >"$work/gain_cases.txt"
    while read -r r c n; do
        out=$("$tool" --gains "$r" "$c" "$n") || return 1
        kp=$(echo "$out" | sed -n 's/^kp_code = //p')
        ki=$(echo "$out" | sed -n 's/^ki_code = //p')
        fail=$(echo "$out" | sed -n 's/^cal_fail = //p')
        [ -n "$kp" ] && [ -n "$ki" ] && [ -n "$fail" ] || { echo "run.sh: garbled tool output" >&2; return 1; }
        echo "$r $c $n $kp $ki $fail" >>"$work/gain_cases.txt"
    done <"$here/gain_norm_cases.txt"
}

run_one() {
    case $1 in
        pi_filter) bench pi_filter "$here/tb_pi_filter.sv" $rtl ;;
        lock_detect) bench lock_detect "$here/tb_lock_detect.sv" $rtl ;;
        lock_window) bench lock_window "$here/tb_lock_window.sv" $rtl ;;
        gain_norm) gain_cases && bench gain_norm "$here/tb_gain_norm.sv" $rtl ;;
        closed_loop) bench closed_loop "$here/tb_closed_loop.sv" $rtl ;;
        dither) bench dither "$here/tb_dither.sv" $rtl ;;
        band_track) bench band_track "$here/tb_band_track.sv" $rtl ;;
        track_shift) bench track_shift "$here/tb_track_shift.sv" $rtl ;;
        dvfs_table) bench dvfs_table "$here/tb_dvfs_table.sv" $rtl ;;
        dither_loop) bench dither_loop "$here/tb_dither_loop.sv" $rtl ;;
        band_search) bench band_search "$here/tb_band_search.sv" $ctrl ;;
        edge_counter) bench edge_counter "$here/tb_edge_counter.sv" $ctrl ;;
        gain_cal) bench gain_cal "$here/tb_gain_cal.sv" $ctrl ;;
        tdc_cal) bench tdc_cal "$here/tb_tdc_cal.sv" $ctrl ;;
        regs) bench regs "$here/tb_regs.sv" $ctrl ;;
        whelk_ctrl) bench whelk_ctrl "$here/tb_whelk_ctrl.sv" "$here/loop_plant.sv" $ctrl ;;
        table_fill) bench table_fill "$here/tb_table_fill.sv" "$here/loop_plant.sv" $ctrl ;;
        restore) bench restore "$here/tb_restore.sv" "$here/loop_plant.sv" $ctrl ;;
        coarse_bypass) bench coarse_bypass "$here/tb_coarse_bypass.sv" $ctrl ;;
        bypass) bench bypass "$here/tb_bypass.sv" "$here/loop_plant.sv" $ctrl ;;
        *) echo "run.sh: unknown bench $1" >&2; return 2 ;;
    esac
}

[ $# -eq 1 ] || { echo "usage: run.sh NAME|all" >&2; exit 2; }
if [ "$1" = all ]; then
    status=0
    for name in pi_filter gain_norm lock_detect lock_window closed_loop dither band_track track_shift dvfs_table dither_loop \
        band_search edge_counter gain_cal tdc_cal regs whelk_ctrl table_fill restore coarse_bypass bypass; do
        run_one $name || status=1
    done
    exit $status
fi
run_one "$1"
