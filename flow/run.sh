#!/usr/bin/env bash
# Calibration logic through the stock ORFS flow
#
# Runs ORFS on ihp-sg13g2 from synthesis to finishing in build/flow, times the
# final layout at the slow and then the fast corner, and prints the figures
# that signoff judges as the last lines. Progress goes to stderr.
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
out=$root/build/flow
flow_home=${FLOW_HOME:-/opt/orfs/flow}
platform=$flow_home/platforms/ihp-sg13g2
results=$out/results/ihp-sg13g2/klovco_cal/base
reports=$out/reports/ihp-sg13g2/klovco_cal/base
logs=$out/logs/ihp-sg13g2/klovco_cal/base

say() { echo "flow: $*" >&2; }
fail() { echo "flow: $*" >&2; exit 1; }

# Print one "name = number" figure of a file, or fail
figure() {
    local value
    value=$(sed -n "s/^$2 = \([-+0-9.eE]*\)$/\1/p" "$1" 2>/dev/null | tail -n 1)
    [[ $value =~ ^[-+]?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$ ]] || fail "no number for $2 in $1"
    echo "$value"
}

# Start from an empty work area
rm -rf "$out"
mkdir -p "$out/sta"

# Run the flow one stage at a time on two cores
for stage in synth floorplan place cts route finish; do
    say "$stage"
    if ! make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$out" \
            NUM_CORES=2 "$stage" >>"$out/flow.log" 2>&1; then
        tail -n 20 "$out/flow.log" >&2
        fail "$stage failed, see build/flow/flow.log"
    fi
done
for file in "$results/6_final.odb" "$results/6_final.spef" "$logs/5_2_route.json"; do
    [ -s "$file" ] || fail "the flow left no $file"
done
# Accept an empty report, which clean routing leaves
[ -f "$reports/5_route_drc.rpt" ] || fail "the flow left no $reports/5_route_drc.rpt"

# Count the final routing violations, and check the count against the router's own
drc=$(grep -c '^violation type' "$reports/5_route_drc.rpt" || true)
router=$(python3 -c 'import json, sys; print(int(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"]))' \
    "$logs/5_2_route.json") || fail "no detailedroute__route__drc_errors in $logs/5_2_route.json"
[ "$drc" = "$router" ] || fail "5_route_drc.rpt lists $drc violations, the router counted $router"
say "$drc detailed-route violations"

# Time each corner in its own session
declare -A lib=([slow]=sg13g2_stdcell_slow_1p08V_125C.lib [fast]=sg13g2_stdcell_fast_1p32V_m40C.lib)
declare -A cap_scale=([slow]=1.12 [fast]=0.88)
for corner in slow fast; do
    rm -f "$out/sta/$corner.txt"
    if ! KLOVCO_CORNER=$corner KLOVCO_LIB=$platform/lib/${lib[$corner]} KLOVCO_ODB=$results/6_final.odb \
            KLOVCO_SPEF=$results/6_final.spef KLOVCO_SDC=$root/flow/klovco_cal.sdc \
            KLOVCO_CAP_SCALE=${cap_scale[$corner]} KLOVCO_OUT=$out/sta/$corner.txt \
            openroad -no_init -no_splash -threads 1 -exit "$root/flow/sta.tcl" >"$out/sta/$corner.log" 2>&1; then
        tail -n 20 "$out/sta/$corner.log" >&2
        fail "timing at the $corner corner failed, see build/flow/sta/$corner.log"
    fi
    grep '^flow: ' "$out/sta/$corner.log" >&2 || true
done

# Add antenna violations and unrouted nets of the final layout
antennas=$(figure "$out/sta/slow.txt" antenna_violations)
unrouted=$(figure "$out/sta/slow.txt" unrouted_nets)
violations=$((drc + antennas + unrouted))
figures=("violations = $violations")
for corner in slow fast; do
    figures+=("setup_slack_ns = $(figure "$out/sta/$corner.txt" setup_slack_ns)")
    figures+=("hold_slack_ns = $(figure "$out/sta/$corner.txt" hold_slack_ns)")
done
say "done in $SECONDS s, figures of the slow corner before the fast"
printf '%s\n' "${figures[@]}" | tee "$out/figures.txt"
