#!/bin/sh
# Sequencer testbench run
# Usage: run.sh [rtl|gate]  (gate simulates build/rtl/kiezo_sequencer_syn.v with the kit's cell models)
set -u

root=$(cd "$(dirname "$0")/../.." && pwd)
view=${1:-rtl}
work=$root/build/sequencer_tb/$view
mkdir -p "$work"

# Choose the design view
case $view in
    rtl)
        sources="$root/rtl/kiezo_sequencer.sv"
        ;;
    gate)
        cells=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
        sources="$root/build/rtl/kiezo_sequencer_syn.v $cells/sg13g2_stdcell.v $cells/sg13g2_udp.v"
        ;;
    *)
        echo "unknown view $view" >&2
        exit 2
        ;;
esac

# Compile
# The kit's cell models draw a "sorry" line for each timing path that
# Icarus ignores, so those lines are dropped from the log.
echo "compiling the $view view"
if ! iverilog -g2012 -o "$work/tb.vvp" -s kiezo_sequencer_tb \
        $sources "$root/benches/sequencer/kiezo_sequencer_tb.sv" 2> "$work/compile.log"; then
    grep -v "sorry: ifnone" "$work/compile.log" >&2
    echo "compile failed" >&2
    exit 1
fi
grep -v "sorry: ifnone" "$work/compile.log" >&2 || true

# Simulate and judge the last lines
echo "running"
vvp -n "$work/tb.vvp" | tee "$work/run.log"
failures=$(sed -n 's/^failures = //p' "$work/run.log")
unknown=$(sed -n 's/^unknown_outputs = //p' "$work/run.log")
if [ "${failures:-x}" != 0 ] || [ "${unknown:-x}" != 0 ]; then
    echo "sequencer testbench failed" >&2
    exit 1
fi
echo "sequencer testbench passed"
