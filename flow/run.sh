#!/usr/bin/env bash
#==============================================================================
# run.sh  stock OpenROAD flow of the sequencer and its figures
#==============================================================================

set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"

: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow scripts}"
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export NUM_CORES=${NUM_CORES:-2}
export OMP_NUM_THREADS=1

work=$root/build/flow
design=sky130hd/vibra_sequencer/base
lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
mkdir -p "$work"
exec 9>"$work/.lock"
flock 9

#------------------------------------------------------------------------------
# Inputs
#------------------------------------------------------------------------------

# Everything the flow reads, and the tools' versions. A build is reused only
# with the same stamp and with every report that the figures come from.
inputs_stamp() {
    {
        sha256sum rtl/vibra_sequencer.sv flow/config.mk flow/constraint.sdc \
            flow/corner_report.tcl \
            "$lib/sky130_fd_sc_hd__ss_100C_1v40.lib" "$lib/sky130_fd_sc_hd__ff_n40C_1v95.lib"
        find "$FLOW_HOME/Makefile" "$FLOW_HOME/scripts" "$FLOW_HOME/util" \
            "$FLOW_HOME/platforms/sky130hd" -type f -print0 | sort -z | xargs -0 sha256sum
        openroad -version
        yosys -V
    } | sha256sum | cut -d' ' -f1
}

reports=(
    "$work/time.txt"
    "$work/reports/$design/6_corner_paths.rpt"
    "$work/logs/$design/5_2_route.json"
    "$work/logs/$design/6_report.json"
    "$work/results/$design/6_final.sdc"
)

stamp=$(inputs_stamp)
reuse=1
[ "$(cat "$work/inputs.sha256" 2>/dev/null)" = "$stamp" ] || reuse=0
for report in "${reports[@]}"; do
    [ -s "$report" ] || reuse=0
done

#------------------------------------------------------------------------------
# Flow
#------------------------------------------------------------------------------

if [ $reuse = 1 ]; then
    echo "flow: inputs unchanged, build reused ($(cat "$work/time.txt"))"
else
    rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" \
        "$work/inputs.sha256" "$work/time.txt"
    status=0
    /usr/bin/time -f "%e %U %S" -o "$work/time.raw" \
        make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" VIBRA_ROOT="$root" finish > "$work/flow.log" 2>&1 || status=$?
    if [ $status != 0 ]; then
        tail -n 30 "$work/flow.log" >&2
        echo "flow: the stock flow failed (exit $status), log in $work/flow.log" >&2
        exit 1
    fi
    awk '{ printf "wall %.0f s, CPU %.0f s\n", $1, $2 + $3 }' "$work/time.raw" > "$work/time.txt"
    echo "$stamp" > "$work/inputs.sha256"
    echo "flow: $(cat "$work/time.txt")"
fi

#------------------------------------------------------------------------------
# Figures
#------------------------------------------------------------------------------

python3 -m vibra.flow_report "$work" "$design"
