#!/bin/sh
# ============================================================================
# run.sh  Stock ORFS run of the sequencer, slack and violations
# ============================================================================
set -u
cd "$(dirname "$0")/.."

work=$PWD/build/flow
results=$work/results/sky130hd/phase_sequencer/base
logs=$work/logs/sky130hd/phase_sequencer/base
orfs="make -s -f $FLOW_HOME/Makefile DESIGN_CONFIG=$PWD/flow/config.mk WORK_HOME=$work NUM_CORES=2"
status=0

fail() {
    echo "flow: $*" >&2
    status=1
}

# ----------------------------------------------------------------------------
# Stock flow
# ----------------------------------------------------------------------------
# The folder is emptied first, so that no stage of an older RTL or SDC is
# taken up again.
rm -rf "$work"
mkdir -p "$work"
if ! TMPDIR=/tmp $orfs > "$work/orfs.log" 2>&1; then
    tail -n 20 "$work/orfs.log" >&2
    echo "flow: the ORFS run failed, see build/flow/orfs.log" >&2
    exit 1
fi

# ----------------------------------------------------------------------------
# Slack, one Liberty corner at a time
# ----------------------------------------------------------------------------
for corner in slow fast; do
    log=$work/report_$corner.log
    variable=$(echo "$corner" | tr a-z A-Z)_LIB_FILES
    liberty=$($orfs "print-$variable" | sed -n "s/^$variable: //p")
    if ! FLOW_LIBERTY=$liberty FLOW_RESULTS=$results \
            openroad -no_init -no_splash -exit flow/report.tcl > "$log" 2>&1; then
        fail "openroad failed at the $corner corner, see build/flow/report_$corner.log"
        continue
    fi

    setup=$(sed -n 's/^worst slack max \(-\{0,1\}[0-9]*\.[0-9]*\)$/\1/p' "$log")
    hold=$(sed -n 's/^worst slack min \(-\{0,1\}[0-9]*\.[0-9]*\)$/\1/p' "$log")
    if [ -z "$setup" ] || [ -z "$hold" ]; then
        fail "no worst setup and hold slack in build/flow/report_$corner.log"
        continue
    fi
    echo "slack_${corner}_ns = $(awk "BEGIN { print ($setup < $hold) ? $setup : $hold }")"
done

# ----------------------------------------------------------------------------
# Violations
# ----------------------------------------------------------------------------
# DRC and antenna counts are the route stage's metrics, whose last entry is
# the final check. Unrouted nets are counted in the slow session's log.
metric() {
    sed -n "s/^[[:space:]]*\"detailedroute__$1\": \([0-9]*\),\{0,1\}$/\1/p" \
        "$logs/5_2_route.json" 2>/dev/null | tail -n 1
}

drc=$(metric route__drc_errors)
antenna=$(metric antenna__violating__nets)
routed=$(sed -n 's/^design is routed \([01]\)$/\1/p' "$work/report_slow.log" 2>/dev/null)
unrouted=$(grep -c 'ODB-0232' "$work/report_slow.log" 2>/dev/null)

if [ -z "$drc" ] || [ -z "$antenna" ]; then
    fail "no DRC or antenna count in the route metrics (5_2_route.json)"
elif [ -z "$routed" ] || { [ "$routed" = 1 ] && [ "$unrouted" != 0 ]; } \
        || { [ "$routed" = 0 ] && [ "$unrouted" = 0 ]; }; then
    fail "no unrouted net count in build/flow/report_slow.log"
else
    echo "violations = $((drc + antenna + unrouted))"
fi

exit $status
