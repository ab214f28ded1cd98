#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
rtl=$root/rtl/wake_seq.sv
benches=$root/benches/logic
out=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}

fail() {
    echo "logic: $*" >&2
    return 1
}

# one number from the line "PREFIX = N" of a log, which must appear exactly once
figure() {
    local log=$1 prefix=$2 values
    values=$(sed -n "s/^$prefix = \([0-9][0-9]*\(\.[0-9]*\)\{0,1\}\)\$/\1/p" "$log")
    [ "$(printf '%s\n' "$values" | grep -c .)" -eq 1 ] || return 1
    printf '%s\n' "$values"
}

# Verilator bench against the reference model
# -Wno-ZERODLY because every delay computed at run time draws that warning, which only asks
# whether the delay can be zero
check_model() {
    local build=$out/wake_seq_check log=$out/wake_seq_check.log
    rm -rf "$build"
    verilator --version > "$out/verilator.log" 2>&1 || { fail "verilator does not start"; return 1; }
    verilator --binary --timing -Wno-ZERODLY -j 2 --top-module wake_seq_check \
        -Mdir "$build" -o wake_seq_check "$rtl" "$benches/wake_seq_check.sv" \
        >> "$out/verilator.log" 2>&1 \
        || { tail -n 20 "$out/verilator.log" >&2; fail "verilator build failed"; return 1; }
    "$build/wake_seq_check" > "$log" 2>&1 \
        || { tail -n 20 "$log" >&2; fail "wake_seq_check did not finish"; return 1; }
    grep -q '^wake_seq_check: end of run at ' "$log" || { fail "wake_seq_check stopped before its end"; return 1; }
    failures=$(figure "$log" 'wake_seq_check: failures') || { fail "no failure count in $log"; return 1; }
    dac_running=$(figure "$log" 'wake_seq_check: running_dac_min_ns') \
        || { fail "no running-clock dac_en time in $log"; return 1; }
}

# Icarus reset test
check_reset() {
    local image=$out/wake_seq_reset.vvp log=$out/wake_seq_reset.log
    rm -f "$image"
    iverilog -g2012 -Wall -o "$image" "$rtl" "$benches/wake_seq_reset.sv" > "$out/iverilog.log" 2>&1 \
        || { cat "$out/iverilog.log" >&2; fail "iverilog build failed"; return 1; }
    vvp -n "$image" > "$log" 2>&1 \
        || { tail -n 20 "$log" >&2; fail "wake_seq_reset did not finish"; return 1; }
    if grep -q -E '^(ERROR|FATAL)' "$log"; then
        fail "wake_seq_reset reported an error"
        return 1
    fi
    grep -q '^wake_seq_reset: end of run at ' "$log" || { fail "wake_seq_reset stopped before its end"; return 1; }
    reset_unknown=$(figure "$log" 'wake_seq_reset: reset_unknown') || { fail "no unknown count in $log"; return 1; }
}

for tool in verilator iverilog vvp make c++; do
    command -v "$tool" > /dev/null || fail "$tool not found"
done
mkdir -p "$out"

# A failed check prints no figure, and the other check still runs, so one run shows both faults.
status=0
failures=
dac_running=
reset_unknown=
check_model || status=1
check_reset || status=1

[ -n "$failures" ] && echo "failures = $failures"
[ -n "$dac_running" ] && echo "t_dac_running_ns = $dac_running"
[ -n "$reset_unknown" ] && echo "reset_unknown = $reset_unknown"
exit "$status"
