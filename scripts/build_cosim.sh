#!/bin/sh
# Sequencer library for d_cosim
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
out=$root/build/rtl
work=$out/verilator
library=$out/kiezo_sequencer_cosim.so
mkdir -p "$out"
rm -rf "$work" "$library"
mkdir -p "$work"

# Verilate the wrapper and the sequencer into a shared library
# vlnggen names its output after a source ending in .v, and with .sv sources
# it writes a bare .so, which is renamed here. It exits with 0 even when
# Verilator fails, so the library's presence is the test.
echo "verilating build/rtl/kiezo_sequencer_cosim.so"
(cd "$work" && ngspice -- vlnggen --no-timing -Wall \
    --top-module kiezo_sequencer_cosim \
    "$root/rtl/kiezo_sequencer_cosim.sv" "$root/rtl/kiezo_sequencer.sv" > build.log 2>&1) || true
if [ ! -f "$work/.so" ]; then
    cat "$work/build.log"
    echo "vlnggen made no library"
    exit 1
fi
mv "$work/.so" "$library"
