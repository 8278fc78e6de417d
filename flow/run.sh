#!/usr/bin/env bash
# Sequencer through the stock OpenROAD flow, then timing and power from the final layout
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
build=$root/build/flow
threads=2

: "${FLOW_HOME:?FLOW_HOME must point at the ORFS flow folder}"
: "${PDK_ROOT:?PDK_ROOT must point at the PDK}"

fail() {
  echo "flow: $*" >&2
  exit 1
}

# fresh build
rm -rf "$build"
mkdir -p "$build"

# stock flow
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$build" \
    NUM_CORES=$threads finish >"$build/flow.log" 2>&1; then
  tail -n 40 "$build/flow.log" >&2
  fail "the stock flow stopped, see $build/flow.log"
fi

results=$build/results/ihp-sg13g2/sequencer/base
logs=$build/logs/ihp-sg13g2/sequencer/base
test -s "$results/6_final.odb" || fail "no 6_final.odb"
test -s "$logs/5_2_route.json" || fail "no route metrics"

# activity for the power
if ! { iverilog -g2012 -o "$build/power_tb" "$root/tests/sequencer/sequencer_tb.sv" \
         "$root/rtl/sequencer.sv" "$root/flow/power_dump.sv" &&
       vvp -n "$build/power_tb" +vcd="$build/power.vcd"; } >"$build/power_tb.log" 2>&1; then
  cat "$build/power_tb.log" >&2
  fail "the power testbench stopped"
fi
grep -q '^\$enddefinitions' "$build/power.vcd" || fail "no VCD from the power testbench"

# one session a corner
# Each corner is timed alone, so no clock latency mixes the slow and fast libraries.
figures=$build/corners.txt
: >"$figures"
for corner in slow fast typical; do
  if ! FLOW_CORNER=$corner FLOW_RESULTS=$results FLOW_OUT=$build/$corner FLOW_VCD=$build/power.vcd \
      SEQUENCER_SDC=$root/flow/sequencer.sdc \
      openroad -exit -no_init -threads $threads "$root/flow/report.tcl" \
      >"$build/report_$corner.log" 2>&1; then
    tail -n 20 "$build/report_$corner.log" >&2
    fail "the $corner report stopped, see $build/report_$corner.log"
  fi
  sed -n "s/^figure /$corner /p" "$build/report_$corner.log" >>"$figures"
done

python3 "$root/flow/figures.py" "$figures" "$logs/5_2_route.json"
