#!/usr/bin/env bash
set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
work="$root/build/flow"

fail() {
    echo "error: $*" >&2
    exit 1
}

orfs() {
    make --no-print-directory -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        FLOW_HOME="$FLOW_HOME" WORK_HOME="$work" PROJECT_ROOT="$root" "$@"
}

# TOOLS AND KIT
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not point to OpenROAD-flow-scripts"
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/sky130A" ] || fail "PDK_ROOT holds no sky130A"
for tool in make openroad yosys klayout; do
    command -v "$tool" >/dev/null 2>&1 || fail "$tool is not installed"
done

# FLOW
# The work folder is emptied first, so no result of an earlier run can stand in for this one.
rm -rf "$work"
mkdir -p "$work"
cd "$work"
if ! orfs > flow.log 2>&1; then
    tail -n 30 flow.log >&2
    fail "the flow failed (build/flow/flow.log)"
fi

results="$work/results/sky130hd/bif_trim/base"
reports="$work/reports/sky130hd/bif_trim/base"
for file in "$results/6_final.odb" "$results/6_final.spef" "$results/6_final.gds"; do
    [ -s "$file" ] || fail "the flow left no ${file#$root/}"
done

# ROUTING VIOLATIONS
# The detailed router rewrites this report at its last iteration, and leaves it empty when it is clean.
[ -f "$reports/5_route_drc.rpt" ] || fail "the detailed router left no report"
violations=$(grep -c "violation type:" "$reports/5_route_drc.rpt" || true)
[[ "$violations" =~ ^[0-9]+$ ]] || fail "cannot read the detailed router's report"
[ "$violations" -gt 0 ] || [ ! -s "$reports/5_route_drc.rpt" ] || fail "the detailed router's report holds no violation it can read"

# TIMING, ONE CORNER AT A TIME
# The corners and their Liberty are those of flow/config.mk, as the flow saw them.
corners=$(orfs print-CORNERS | sed -n 's/^CORNERS: //p')
[ "$corners" = "slow fast" ] || fail "the flow's corners are '$corners', not slow and fast"
worst=""
for corner in $corners; do
    key="$(echo "$corner" | tr a-z A-Z)_LIB_FILES"
    liberty=$(orfs "print-$key" | sed -n "s/^$key: //p")
    [ -n "$liberty" ] || fail "no Liberty for the $corner corner"
    log="$work/timing_$corner.log"
    if ! LIBERTY="$liberty" RESULTS="$results" SDC="$root/flow/bif_trim.sdc" \
            openroad -no_init -threads 1 -exit "$root/flow/timing.tcl" > "$log" 2>&1; then
        tail -n 20 "$log" >&2
        fail "timing at the $corner corner failed (build/flow/timing_$corner.log)"
    fi
    for kind in setup hold; do
        slack=$(sed -n "s/^${kind}_slack_ns = \(-\{0,1\}[0-9][0-9.]*\)$/\1/p" "$log")
        [ "$(printf '%s\n' "$slack" | grep -c .)" = 1 ] || fail "no single $kind slack in build/flow/timing_$corner.log"
        echo "$corner corner: $kind slack $slack ns"
        if [ -z "$worst" ] || awk -v a="$slack" -v b="$worst" 'BEGIN { exit !(a < b) }'; then
            worst="$slack"
        fi
    done
done

echo "worst_slack_ns = $worst"
echo "route_violations = $violations"
