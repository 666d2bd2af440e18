#!/usr/bin/env bash
# ------------------------------------------------------------------
# run_logic.sh   sequencer testbench and reset test in Icarus
# ------------------------------------------------------------------
set -euo pipefail

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)"
work="${SIGNOFF_DIR:-$root/build/logic}"
mkdir -p "$work"

rtl="$root/rtl"

# design under test
# With --gates the benches run on the synthesised netlist and the kit's
# functional cell models instead of the RTL.
design=("$rtl/sequencer.sv")
flags=(-g2012 -Wall)
if [[ "${1:-}" == "--gates" ]]; then
    : "${PDK_ROOT:?PDK_ROOT is not set}"
    models="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    design=("$models/primitives.v" "$models/sky130_fd_sc_hd.v" "$root/build/logic/sequencer_synth.v")
    flags=(-g2012 -DFUNCTIONAL -DUNIT_DELAY=#0.05)
fi

# compile
iverilog "${flags[@]}" -o "$work/tb_sequencer.vvp" \
    "${design[@]}" "$rtl/tdc_core_model.sv" "$rtl/tb_sequencer.sv" \
    2> "$work/tb_sequencer.compile.log" || { cat "$work/tb_sequencer.compile.log" >&2; exit 1; }
iverilog "${flags[@]}" -o "$work/tb_reset.vvp" \
    "${design[@]}" "$rtl/tb_reset.sv" \
    2> "$work/tb_reset.compile.log" || { cat "$work/tb_reset.compile.log" >&2; exit 1; }

# simulate
for bench in tb_sequencer tb_reset; do
    if ! vvp -n "$work/$bench.vvp" > "$work/$bench.log" 2>&1; then
        cat "$work/$bench.log" >&2
        exit 1
    fi
done

# figures
status=0
grep -E '^failures = [0-9]+$' "$work/tb_sequencer.log" || status=1
grep -E '^unknown_outputs = [0-9]+$' "$work/tb_reset.log" || status=1
grep '^FAIL' "$work/tb_sequencer.log" >&2 || true
exit $status
