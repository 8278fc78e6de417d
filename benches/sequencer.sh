#!/bin/bash
# Sequencer testbench against the stage model, ideal and with the typed-in tt figures
set -uo pipefail

work=${SIGNOFF_DIR:-build/sequencer}
root=$(pwd)
mkdir -p "$work"

iverilog -g2012 -o "$work/sequencer_model_tb" \
    model/adc_model.sv model/stage.sv rtl/sequencer.sv tests/sequencer/sequencer_model_tb.sv || exit 1

# one figure from a run's log, which must be there exactly once
figure() {
    local lines
    lines=$(grep -E "^$2 = [0-9]+$" "$work/$1.log")
    if [ "$(printf '%s\n' "$lines" | grep -c .)" -ne 1 ]; then
        echo "sequencer: $1 run printed no single '$2' line" >&2
        return 1
    fi
    printf '%s\n' "${lines##* = }"
}

for run in ideal tt; do
    args=()
    [ "$run" = tt ] && args=("+params=$root/tests/cases/model_params_tt.txt")
    if ! (cd "$work" && vvp -n sequencer_model_tb "${args[@]}") > "$work/$run.log" 2>&1; then
        cat "$work/$run.log" >&2
        echo "sequencer: the $run run stopped" >&2
        exit 1
    fi
    # vvp reports some run-time faults and carries on with exit status 0
    if grep -q "VVP ERROR" "$work/$run.log"; then
        echo "sequencer: the $run run reported a simulator error" >&2
        exit 1
    fi
    grep -E '^(FAIL|UNKNOWN|STAGE) ' "$work/$run.log" | sed "s/^/$run: /" >&2
done

# totals over both runs, judged by the sequencer rows
failures=0
unknowns=0
for run in ideal tt; do
    count=$(figure "$run" failures) || exit 1
    failures=$((failures + count))
    count=$(figure "$run" reset_unknowns) || exit 1
    unknowns=$((unknowns + count))
    for name in codes_fast codes_slow transfer_checks spread_lsb speed_changes; do
        count=$(figure "$run" "$name") || exit 1
        echo "${name}_$run = $count"
    done
done

echo "failures = $failures"
echo "reset_unknowns = $unknowns"
