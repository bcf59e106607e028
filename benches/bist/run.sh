#!/usr/bin/env bash
set -u
cd "$(dirname "$0")/../.."

build=$(mktemp -d)
trap 'rm -rf "$build"' EXIT

iverilog -g2012 -I model/timing/tt -o "$build/tb_sram_bist.vvp" \
    model/sram16x16.sv rtl/sram_bist.sv benches/bist/tb_sram_bist.sv || {
    echo "bist: compile failed" >&2
    exit 1
}

vvp -n "$build/tb_sram_bist.vvp" > "$build/sim.log" 2>&1
status=$?
cat "$build/sim.log"
if [ $status -ne 0 ]; then
    echo "bist: simulation exited with $status" >&2
    exit 1
fi

# a bench that stopped early must not read as clean
if ! grep -q '^bench complete$' "$build/sim.log" \
    || ! grep -q '^failures = [0-9]\+$' "$build/sim.log" \
    || ! grep -q '^cases = [0-9]\+$' "$build/sim.log"; then
    echo "bist: bench did not reach its end" >&2
    exit 1
fi
