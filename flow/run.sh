#!/usr/bin/env bash
# Sequencer flow
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
results=$work/results/sky130hd/sequencer/base
logs=$work/logs/sky130hd/sequencer/base
liberty=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

fail() {
    echo "flow: $1" >&2
    exit 1
}

# Start from an empty work area
rm -rf "$work"
mkdir -p "$work"

# Run the stock flow
# Yosys's abc needs a writable TMPDIR.
echo "flow: running the stock flow on sky130hd, log in build/flow/flow.log"
TMPDIR=/tmp make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" NUM_CORES=2 > "$work/flow.log" 2>&1 \
    || { tail -n 20 "$work/flow.log" >&2; fail "the stock flow failed"; }

# Time the routed design one corner at a time
# Each openroad run loads only its own corner's Liberty, so that no clock
# latency from one corner is mixed into the other.
declare -A slack
for corner in slow fast; do
    case $corner in
        slow) lib=$liberty/sky130_fd_sc_hd__ss_100C_1v60.lib ;;
        fast) lib=$liberty/sky130_fd_sc_hd__ff_n40C_1v95.lib ;;
    esac
    echo "flow: timing the routed design at the $corner corner"
    CORNER_LIBERTY=$lib RESULTS=$results SDC=$root/flow/constraint.sdc \
        openroad -exit -no_init -threads 2 "$root/flow/slack.tcl" \
        > "$work/slack_$corner.log" 2>&1 \
        || fail "timing at the $corner corner failed, see build/flow/slack_$corner.log"
    slack[$corner]=$(sed -n 's/^slack_ns = \(-\?[0-9]\+\.[0-9]\+\)$/\1/p' "$work/slack_$corner.log")
    [[ -n ${slack[$corner]} ]] || fail "no slack in build/flow/slack_$corner.log"
done

# Read the violations left by detailed routing
violations=$(python3 -c '
import json, sys
print(int(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"]))
' "$logs/5_2_route.json") || fail "no DRC count in the detailed routing metrics"

echo "slack_slow_ns = ${slack[slow]}"
echo "slack_fast_ns = ${slack[fast]}"
echo "violations = $violations"
