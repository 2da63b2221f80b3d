#!/usr/bin/env bash
# trim_ctrl through the stock ORFS flow on ihp-sg13g2, then timed at the slow and the fast corner
set -euo pipefail

root=$(pwd)
flow_home=${FLOW_HOME:?FLOW_HOME is not set}
work=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}/orfs
netlist=${SIGNOFF_NETLIST:?SIGNOFF_NETLIST is not set}
design=$root/flow/trim_ctrl
platform=$flow_home/platforms/ihp-sg13g2
results=$work/results/ihp-sg13g2/trim_ctrl/base
reports=$work/reports/ihp-sg13g2/trim_ctrl/base
logs=$work/logs/ihp-sg13g2/trim_ctrl/base

fail() {
    echo "trim_flow: $*" >&2
    exit 1
}

# Run a step with a time limit, its output in a log
run() {
    local log=$1 limit=$2
    shift 2
    if ! timeout "$limit" "$@" > "$log" 2>&1; then
        tail -n 30 "$log" >&2
        fail "failed or timed out, see $log"
    fi
}

rm -rf "$work"
mkdir -p "$work"

# Trim loads from integrator1
export TRIM_LOAD_SDC=$work/trim_load.sdc
python3 "$root/flow/trim_load.py" "$netlist" "$TRIM_LOAD_SDC"

# Tracks on the cell grid
cat > "$work/make_tracks.tcl" <<'EOF'
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
}
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
EOF
cat > "$work/fastroute.tcl" <<'EOF'
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
EOF

# Stock flow
run "$work/flow.log" 15m make -C "$flow_home" DESIGN_CONFIG="$design/config.mk" WORK_HOME="$work"
for file in 6_final.odb 6_final.spef 6_final.gds; do
    [[ -s $results/$file ]] || fail "no $file in $results"
done

# Route violations
# We count the detailed router's violations after its last pass, the larger of its report and its
# metric, plus the nets that check_antennas flags on the final layout.
drc_report=$reports/5_route_drc.rpt
[[ -f $drc_report ]] || fail "no $drc_report"
drc=$(grep -c "violation type:" "$drc_report" || true)
drc_metric=$(sed -n 's/.*"detailedroute__route__drc_errors": *\([0-9]*\).*/\1/p' "$logs/5_2_route.json" | tail -n 1)
[[ $drc_metric =~ ^[0-9]+$ ]] || fail "no DRC count in $logs/5_2_route.json"
drc=$((drc > drc_metric ? drc : drc_metric))

# Timing, one corner at a time
for corner in slow fast; do
    case $corner in
        slow) liberty=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) liberty=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    TRIM_RESULTS=$results TRIM_LIBERTY=$liberty TRIM_SDC=$design/constraint.sdc \
        TRIM_FIGURES=$work/$corner.figures \
        run "$work/sta_$corner.log" 3m openroad -exit -no_init -threads 2 "$design/sta.tcl"
done

figure() {
    local value
    value=$(awk -v key="$2" '$1 == key { print $2 }' "$work/$1.figures")
    [[ $value =~ ^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$ ]] || fail "no $2 figure at the $1 corner"
    echo "$value"
}

setup_slow=$(figure slow setup)
setup_fast=$(figure fast setup)
hold_slow=$(figure slow hold)
hold_fast=$(figure fast hold)
antennas=$(figure slow antennas)

echo "route_violations = $((drc + antennas))"
echo "setup_slack_ns = $(python3 -c "print(min($setup_slow, $setup_fast))")"
echo "hold_slack_ns = $(python3 -c "print(min($hold_slow, $hold_fast))")"
