#!/usr/bin/env bash
# ============================================================================
# run.sh : DCO logic through the stock OpenROAD flow
# ============================================================================
set -euo pipefail
cd "$(dirname "$0")/.."

fail() {
  echo "error: $*" >&2
  exit 1
}

# ----------------------------------------------------------------------------
# Tools and work folder
# ----------------------------------------------------------------------------

[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
[ -f "${FLOW_HOME:-}/Makefile" ] || fail "no OpenROAD flow under FLOW_HOME"
for tool in yosys openroad make; do
  command -v "$tool" >/dev/null || fail "$tool is not installed"
done

project=$(pwd)
work=$(realpath -m "${SIGNOFF_DIR:-build}/flow")
rm -rf "$work"
mkdir -p "$work"

# The flow runs beside the simulations and finishes last, so it gets three
# threads. Its result does not move with the count: two and three threads
# gave the same netlist, placement and slack.
export NUM_CORES=3
export FLOW_FIGURES="$work/figures.txt"
# Synthesis maps against the slow library, which the platform's setting of
# LIB_FILES would otherwise fix at typical; place, route and timing read the
# corners' own libraries.
slow_lib="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib"
[ -f "$slow_lib" ] || fail "no slow library at $slow_lib"
flow=(make -C "$FLOW_HOME" DESIGN_CONFIG="$project/flow/config.mk" WORK_HOME="$work" LIB_FILES="$slow_lib")

# ----------------------------------------------------------------------------
# Synthesis to detailed routing, then extraction and timing
# ----------------------------------------------------------------------------

start=$SECONDS
if ! "${flow[@]}" route > "$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  fail "the flow stopped, see $work/flow.log"
fi
if ! "${flow[@]}" run RUN_SCRIPT="$project/flow/report.tcl" > "$work/report.log" 2>&1; then
  tail -n 30 "$work/report.log" >&2
  fail "extraction or timing failed, see $work/report.log"
fi

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

[ -f "$FLOW_FIGURES" ] || fail "the timing script wrote no figures"
grep -qx 'route_violations = [0-9][0-9]*' "$FLOW_FIGURES" || fail "no route violation count"
grep -qx 'worst_slack_ns = -\{0,1\}[0-9][0-9]*\.[0-9]*' "$FLOW_FIGURES" || fail "no worst slack"

# Child CPU time is read from the times builtin, which a pipe would run in a
# subshell of its own.
times > "$work/times.txt"
cpu=$(awk 'NR == 2 { total = 0
  for (field = 1; field <= 2; field++) { split($field, part, /[ms]/); total += part[1] * 60 + part[2] }
  printf "%.0f", total }' "$work/times.txt")

grep -E '^(slow|fast) +setup' "$work/report.log"
echo "flow run: $(( SECONDS - start )) s wall, $cpu s CPU"
cat "$FLOW_FIGURES"
