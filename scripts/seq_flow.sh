#!/usr/bin/env bash
# ============================================================================
# seq_flow.sh: wake_seq through the stock OpenROAD flow
# ============================================================================
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/seq_flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)
config=$root/flow/wake_seq/config.mk

# Yosys's abc hangs on a long TMPDIR.
export TMPDIR=/tmp

# Run make from the work folder, because extraction writes a scratch file into
# the current folder and FLOW_HOME must stay clean.
orfs() {
    make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$config" \
        WORK_HOME="$work" NUM_CORES=2 "$@"
}

# ---- flow ------------------------------------------------------------------
for stage in logs objects reports results; do
    rm -rf "$work/$stage/sky130hd/wake_seq"
done
orfs finish > "$work/flow.log" 2>&1 || { tail -n 30 "$work/flow.log" >&2; exit 1; }

# ---- timing of the final layout at each corner ------------------------------
cat > "$work/slack.tcl" << 'EOF'
define_corners {*}$::env(CORNERS)
foreach corner $::env(CORNERS) {
    foreach lib $::env([string toupper $corner]_LIB_FILES) {
        read_liberty -corner $corner $lib
    }
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef
foreach corner $::env(CORNERS) {
    report_checks -path_delay min_max -scenes $corner -format full_clock -digits 3
}
puts "seq_flow setup [sta::worst_slack -max]"
puts "seq_flow hold [sta::worst_slack -min]"
EOF
orfs run RUN_SCRIPT="$work/slack.tcl" RUN_LOG_NAME_STEM=slack > "$work/slack.log" 2>&1

# ---- figures ---------------------------------------------------------------
route_metrics=$work/logs/sky130hd/wake_seq/base/5_2_route.json
violations=$(python3 -c '
import json, sys
metrics = json.load(open(sys.argv[1]))
print(metrics["detailedroute__route__drc_errors"] + metrics["detailedroute__antenna__violating__nets"])
' "$route_metrics") || { echo "no DRC or antenna count in $route_metrics" >&2; exit 1; }

slack() {
    awk -v kind="$1" '
        $1 == "seq_flow" && $2 == kind && $3 ~ /^-?[0-9.]+(e-?[0-9]+)?$/ && $3 < 1e3 { printf "%.3f\n", $3; found = 1 }
        END { exit !found }' "$work/slack.log"
}
setup=$(slack setup) && hold=$(slack hold) || { tail -n 30 "$work/slack.log" >&2; exit 1; }

echo "violations = $violations"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
