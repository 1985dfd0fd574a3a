#!/bin/sh
set -eu

fail() {
    echo "flow: $*" >&2
    exit 1
}

# TOOLS
for tool in make openroad yosys klayout; do
    command -v "$tool" >/dev/null 2>&1 || fail "missing tool: $tool"
done
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "no OpenROAD-flow-scripts at FLOW_HOME=${FLOW_HOME:-}"
[ -d "${PDK_ROOT:-}/sky130A" ] || fail "no sky130A under PDK_ROOT=${PDK_ROOT:-}"
[ -f /opt/signoff/sdc.tcl ] || fail "missing /opt/signoff/sdc.tcl, which the SDC sources"

# WORK AREA
root=$(pwd)
[ -f "$root/flow/config.mk" ] || fail "run from the project root"
work=$(realpath -m "${SIGNOFF_DIR:-$root/build/flow}")
orfs="$work/orfs"
rm -rf "$orfs"
mkdir -p "$orfs"

# REPAIR AFTER THE TREE
cat > "$work/post_cts.tcl" <<'EOF'
set ::clock_tree_built 1
source $::env(MADSTEP_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
EOF

set -- -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$orfs" NUM_CORES=2 \
    POST_CTS_TCL="$work/post_cts.tcl"

# FLOW
start=$(date +%s)
make "$@" > "$work/flow.log" 2>&1 || fail "the flow stopped, see $work/flow.log"
routed=$(date +%s)

# REPORT
figures="$work/figures.txt"
rm -f "$figures"
MADSTEP_FIGURES="$figures" make "$@" run RUN_SCRIPT="$root/flow/report.tcl" \
    RUN_LOG_NAME_STEM=7_signoff > "$work/report.log" 2>&1 || fail "the report stopped, see $work/report.log"
[ -f "$figures" ] || fail "the report wrote no figures, see $work/report.log"
names=$(cut -d ' ' -f 1 "$figures" | tr '\n' ' ')
[ "$names" = "violations setup_slack_ns hold_slack_ns " ] || fail "unexpected figures in $figures: $names"
grep -Evq '^[a-z_]+ = -?[0-9]+(\.[0-9]+)?$' "$figures" && fail "unparsed line in $figures"
end=$(date +%s)

cat "$figures"
echo "flow: routed in $((routed - start)) s, reported in $((end - routed)) s" >&2
