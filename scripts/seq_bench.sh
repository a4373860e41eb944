#!/usr/bin/env bash
#==============================================================================
# seq_bench.sh  sequencer self-checking bench in Icarus
#==============================================================================

set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/seq}
mkdir -p "$work"

iverilog -g2012 -Wall -o "$work/tb.vvp" "$root/rtl/vibra_sequencer.sv" "$root/tb/vibra_sequencer_tb.sv"
vvp -n "$work/tb.vvp" | tee "$work/tb.log"

# A bench that stopped early prints no count, which must fail the run.
grep -q '^failures = [0-9]' "$work/tb.log"
