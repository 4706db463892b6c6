#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run.sh    Sequencer through the OpenROAD flow, with its slack
# ----------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=${1:-$root/build/flow}
mkdir -p "$out"
out=$(cd "$out" && pwd)

work=$out/orfs
design=ihp-sg13g2/wealdo_seq/base
results=$work/results/$design
logs=$work/logs/$design
reports=$work/reports/$design
kit_lib=${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

fail() {
    echo "flow: $*" >&2
    exit 1
}

for tool in make openroad python3; do
    command -v "$tool" >/dev/null || fail "missing tool: $tool"
done
[ -d "${FLOW_HOME:?FLOW_HOME is not set}" ] || fail "no flow at $FLOW_HOME"

# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------

# Results go under WORK_HOME, since the flow's own folder stays as installed
rm -rf "$work"
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        NUM_CORES=2 finish > "$out/flow.log" 2>&1; then
    tail -n 30 "$out/flow.log" >&2
    fail "the flow stopped, see $out/flow.log"
fi

for file in 6_final.odb 6_final.spef 6_final.gds; do
    [ -s "$results/$file" ] || fail "the flow wrote no $file"
done

# ----------------------------------------------------------------------------
# Detailed-route violations
# ----------------------------------------------------------------------------

# The router's report is empty when it ends clean, so the count comes from its
# metrics, and the report's markers must agree with it.
route_violations=$(python3 - "$logs/5_2_route.json" "$reports/5_route_drc.rpt" <<'PYTHON'
import json
import sys

metrics_path, report_path = sys.argv[1:]
try:
    with open(metrics_path) as handle:
        count = json.load(handle)["detailedroute__route__drc_errors"]
    with open(report_path) as handle:
        markers = sum(line.lstrip().startswith("violation type:") for line in handle)
except (OSError, ValueError, KeyError) as error:
    sys.exit(f"flow: no route violation count: {error!r}")
if not isinstance(count, int) or count < 0:
    sys.exit(f"flow: route violation count {count!r} is not a count")
if markers != count:
    sys.exit(f"flow: {report_path} holds {markers} violations, the metrics {count}")
print(count)
PYTHON
)

# ----------------------------------------------------------------------------
# Slack, one library at a time
# ----------------------------------------------------------------------------

declare -A liberty=(
    [slow]=sg13g2_stdcell_slow_1p08V_125C.lib
    [fast]=sg13g2_stdcell_fast_1p32V_m40C.lib
)
figures=("route_violations = $route_violations")

for corner in slow fast; do
    log=$out/timing_$corner.log
    if ! FLOW_RESULTS=$results FLOW_CORNER=$corner FLOW_LIBERTY=$kit_lib/${liberty[$corner]} \
            FLOW_SDC=$root/flow/constraint.sdc \
            openroad -exit -no_init -threads 2 "$root/flow/timing.tcl" > "$log" 2>&1; then
        tail -n 20 "$log" >&2
        fail "timing at the $corner library stopped, see $log"
    fi
    grep -q '^\(Error\|\[ERROR\)' "$log" && fail "errors in $log"

    for check in setup hold; do
        name=${check}_slack_${corner}_ns
        line=$(grep -E "^$name = -?[0-9]+\.[0-9]+$" "$log") || fail "no $name in $log"
        [ "$(wc -l <<< "$line")" -eq 1 ] || fail "$name printed more than once in $log"
        value=${line#* = }
        # An unconstrained design reports an infinite slack
        awk -v slack="$value" 'BEGIN { exit !(slack > -1000 && slack < 1000) }' \
            || fail "$name = $value is not a finite slack"
        figures+=("$line")
    done
done

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

printf '%s\n' "${figures[@]}"
