#!/bin/bash
# Sequencer through the OpenROAD flow
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
flow=$root/flow
kit=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell
cores=${NUM_CORES:-2}

fail() {
    echo "flow: $*" >&2
    exit 1
}

# Check the tools
[ -f "${FLOW_HOME:-}/Makefile" ] || fail "no OpenROAD flow under FLOW_HOME (${FLOW_HOME:-unset})"
command -v openroad > /dev/null || fail "no openroad on PATH"

# Clear the last run
# Under signoff the work is in the bench's own folder, so that a sign-off run
# never rewrites the cells netlist that other benches read from build/flow.
work=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)
results=$work/results/ihp-sg13g2/kiezo_sequencer/base
reports=$work/reports/ihp-sg13g2/kiezo_sequencer/base
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$work/timing" \
    "$work/kiezo_sequencer_cells.spice"
mkdir -p "$work/timing"
log=$work/flow.log
: > "$log"

# Run the stock flow stage by stage
# make starts in the work folder because some steps write scratch files
# into their current folder, which must not be under FLOW_HOME.
start=$SECONDS
for stage in synth floorplan place cts route finish; do
    echo "flow: $stage"
    if ! (cd "$work" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$flow/config.mk" \
            WORK_HOME="$work" NUM_CORES="$cores" "$stage") >> "$log" 2>&1; then
        tail -n 30 "$log" >&2
        fail "$stage failed, see $log"
    fi
done
echo "flow: routed in $((SECONDS - start)) s on $cores cores"
for file in 6_final.odb 6_final.spef; do
    [ -s "$results/$file" ] || fail "no $file in $results"
done

# Count the violations of the final detailed route
route_violations=$(python3 "$flow/flow_reports.py" violations "$reports/5_route_drc.rpt" \
    "$work/logs/ihp-sg13g2/kiezo_sequencer/base/5_2_route.log") || fail "no route violation count"

# Time each corner with its own Liberty alone
declare -A slack
for corner in slow fast; do
    case $corner in
        slow) liberty=$kit/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) liberty=$kit/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    echo "flow: timing at $corner"
    prefix=$work/timing/$corner
    if ! CORNER_LIBERTY=$liberty FLOW_ODB=$results/6_final.odb FLOW_SDC=$flow/constraint.sdc \
            FLOW_SPEF=$results/6_final.spef CORNER_REPORTS=$prefix \
            openroad -exit -no_init -no_splash -threads 1 "$flow/corner_timing.tcl" > "$prefix.log" 2>&1; then
        tail -n 20 "$prefix.log" >&2
        fail "timing at $corner failed, see $prefix.log"
    fi
    grep -q "^\[ERROR\|^Error" "$prefix.log" && fail "timing at $corner reported an error, see $prefix.log"
    [ -s "$prefix.check.rpt" ] && fail "timing setup at $corner is incomplete, see $prefix.check.rpt"
    slack[setup_$corner]=$(python3 "$flow/flow_reports.py" slack "$prefix.setup_slack.rpt" max) \
        || fail "no setup slack at $corner"
    slack[hold_$corner]=$(python3 "$flow/flow_reports.py" slack "$prefix.hold_slack.rpt" min) \
        || fail "no hold slack at $corner"
done

# Write the routed cells as the subcircuit that the top netlist expects
# write_cdl leaves out the fill cells, which have no devices. Each routed
# net carries its capacitance from the flow's SPEF as a wire load.
echo "flow: writing $work/kiezo_sequencer_cells.spice"
cdl=$work/timing/kiezo_sequencer.cdl
if ! FLOW_ODB=$results/6_final.odb KIT_CDL=$kit/cdl/sg13g2_stdcell.cdl FLOW_CDL=$cdl \
        openroad -exit -no_init -no_splash -threads 1 "$flow/write_cdl.tcl" > "$work/timing/cdl.log" 2>&1; then
    tail -n 20 "$work/timing/cdl.log" >&2
    fail "write_cdl failed, see $work/timing/cdl.log"
fi
python3 "$flow/flow_reports.py" cells "$cdl" "$results/6_final.spef" "$work/kiezo_sequencer_cells.spice.new" \
    || fail "the routed netlist does not match the sequencer"
mv "$work/kiezo_sequencer_cells.spice.new" "$work/kiezo_sequencer_cells.spice"

# Print the figures
echo "route_violations = $route_violations"
for kind in setup hold; do
    for corner in slow fast; do
        echo "${kind}_slack_${corner}_ns = ${slack[${kind}_$corner]}"
    done
done
