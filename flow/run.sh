#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
: "${SIGNOFF_DIR:?SIGNOFF_DIR must name the run folder}"
: "${PDK_ROOT:?PDK_ROOT must name the PDK}"
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}

fail() {
  echo "error: $*" >&2
  exit 1
}

# tools
for tool in make yosys openroad klayout python3 awk; do
  command -v "$tool" > /dev/null || fail "$tool not found"
done
[ -f "$FLOW_HOME/Makefile" ] || fail "no ORFS Makefile under $FLOW_HOME"

# python for the flow
# The flow's own scripts import yaml, which the project's venv lacks, so the flow's make gets the
# first python that imports it and the rest of the environment keeps its own.
flow_python=
for candidate in "${PYTHON_EXE:-}" /usr/bin/python3 "$(command -v python3 || true)"; do
  if [ -n "$candidate" ] && "$candidate" -c 'import yaml' > /dev/null 2>&1; then
    flow_python=$candidate
    break
  fi
done
[ -n "$flow_python" ] \
  || fail "no python imports yaml for the flow (tried ${PYTHON_EXE:-an unset PYTHON_EXE}, /usr/bin/python3 and python3 on PATH)"

mkdir -p "$SIGNOFF_DIR"
run=$(cd "$SIGNOFF_DIR" && pwd)
work=$run/orfs
config=$root/flow/config.mk

# flags of a calling make would reach the flow's own make
unset MAKEFLAGS MFLAGS MAKELEVEL

# the tools keep scratch files, history and caches under these
export TMPDIR=$run/tmp XDG_STATE_HOME=$run/tmp/state XDG_CACHE_HOME=$run/tmp/cache

# the flow deletes scratch files in its working folder, so it runs from the run folder
cd "$run"
orfs=(env PYTHON_EXE="$flow_python" make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$config" WORK_HOME="$work" NUM_CORES=2)

# flow
rm -rf "$work" "$TMPDIR" "$run"/{slow,fast}.*
mkdir -p "$TMPDIR"
if ! "${orfs[@]}" finish > "$run/flow.log" 2>&1; then
  tail -n 30 "$run/flow.log" >&2
  fail "flow failed, log in $run/flow.log"
fi

results=$work/results/sky130hd/wake_seq/base
reports=$work/reports/sky130hd/wake_seq/base
logs=$work/logs/sky130hd/wake_seq/base
for file in "$results"/6_final.{odb,spef,sdc,gds} "$reports"/{6_finish.rpt,5_route_drc.rpt} \
    "$logs"/{5_2_route,6_report}.json; do
  [ -s "$file" ] || [[ $file == *_drc.rpt && -f $file ]] || fail "missing $file"
done

is_number() {
  [[ $1 =~ ^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$ ]]
}

# value FILE NAME, from name value lines
value() {
  local found
  found=$(awk -v name="$2" '$1 == name { print $2 }' "$1")
  [ "$(wc -l <<< "$found")" -eq 1 ] && is_number "$found" || fail "no single $2 in $1"
  echo "$found"
}

metric() {
  local found
  found=$(python3 -c 'import json, sys; print(json.load(open(sys.argv[1]))[sys.argv[2]])' "$1" "$2") \
    || fail "no $2 in $1"
  is_number "$found" || fail "$2 in $1 is not a number"
  echo "$found"
}

# slack per corner
# Each corner is timed in a session of its own on the final odb and SPEF, the way sign-off
# times it, and the result must agree with the flow's final report within 25 ps.
for corner in slow fast; do
  library=$("${orfs[@]}" -s "print-${corner^^}_LIB_FILES" | sed -n "s/^${corner^^}_LIB_FILES: //p")
  [ -f "$library" ] || fail "no $corner Liberty"
  if ! FINAL_ODB=$results/6_final.odb FINAL_SPEF=$results/6_final.spef \
      FINAL_SDC=$results/6_final.sdc CORNER_LIB=$library FIGURES_FILE=$run/$corner.txt \
      openroad -no_init -exit "$root/flow/figures.tcl" > "$run/$corner.log" 2>&1; then
    tail -n 20 "$run/$corner.log" >&2
    fail "timing at $corner failed, log in $run/$corner.log"
  fi
  if grep -q "^\[ERROR" "$run/$corner.log"; then
    fail "errors in $run/$corner.log"
  fi
done

lower() {
  awk -v a="$1" -v b="$2" 'BEGIN { print (a + 0 < b + 0) ? a : b }'
}

slow_setup=$(value slow.txt setup_slack)
slow_hold=$(value slow.txt hold_slack)
fast_setup=$(value fast.txt setup_slack)
fast_hold=$(value fast.txt hold_slack)
setup=$(lower "$slow_setup" "$fast_setup")
hold=$(lower "$slow_hold" "$fast_hold")

flow_setup=$(metric "$logs/6_report.json" finish__timing__setup__ws)
flow_hold=$(metric "$logs/6_report.json" finish__timing__hold__ws)
awk -v a="$setup" -v b="$flow_setup" -v c="$hold" -v d="$flow_hold" \
  'BEGIN { exit !((a - b) ^ 2 < 0.025 ^ 2 && (c - d) ^ 2 < 0.025 ^ 2) }' \
  || fail "slack per corner ($setup, $hold) disagrees with the flow's ($flow_setup, $flow_hold)"
grep -q "^worst slack max" "$reports/6_finish.rpt" || fail "no worst slack in 6_finish.rpt"

# clock and derate
period=$(value slow.txt period)
fast_period=$(value fast.txt period)
[ "$period" = "$fast_period" ] || fail "corners disagree on the period"
period=$(awk -v period="$period" 'BEGIN { printf "%g", period }')
early=$(value slow.txt derate_early)
late=$(value slow.txt derate_late)
derate=$(awk -v early="$early" -v late="$late" \
  'BEGIN { e = (1 - early) * 100; l = (late - 1) * 100; printf "%.2f", (e < l) ? e : l }')

# violations
drc=$(metric "$logs/5_2_route.json" detailedroute__route__drc_errors)
drc_listed=$(grep -c "violation type" "$reports/5_route_drc.rpt" || true)
[ "$drc" -eq "$drc_listed" ] || fail "DRC count $drc disagrees with the $drc_listed listed"
antenna=$(value slow.txt antenna_nets)
unrouted=$(value slow.txt unrouted_nets)
violations=$((drc + antenna + unrouted))

echo "flow python: $flow_python" >&2
echo "slow: setup $slow_setup ns, hold $slow_hold ns" >&2
echo "fast: setup $fast_setup ns, hold $fast_hold ns" >&2
echo "routing: $drc DRC, $antenna antenna, $unrouted unrouted" >&2

echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "violations = $violations"
echo "period_ns = $period"
echo "derate_pct = $derate"
