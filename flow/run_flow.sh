#!/usr/bin/env bash
# usage: flow/run_flow.sh OUTPUT_FOLDER
set -euo pipefail

if [ $# -ne 1 ]; then
    echo "usage: $0 OUTPUT_FOLDER" >&2
    exit 2
fi

root=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "$1"
out=$(cd "$1" && pwd)
export EUPCRAM_ROOT=$root
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export TMPDIR=/tmp

# stock flow, every file under the output folder
cd "$out"
rm -rf logs objects reports results
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$out" \
    NUM_CORES="${FLOW_CORES:-4}" finish > "$out/flow.log" 2>&1 || {
    tail -n 30 "$out/flow.log" >&2
    exit 1
}

results=$out/results/sky130hd/eupcram_ctrl/base
RESULTS=$results openroad -no_init -no_splash -exit "$root/flow/write_cdl.tcl" > "$out/write_cdl.log" 2>&1 || {
    tail -n 30 "$out/write_cdl.log" >&2
    exit 1
}

# timing of the routed design, one corner at a time
for corner in slow fast; do
    CORNER_NAME=$corner RESULTS=$results openroad -no_init -no_splash -exit \
        "$root/flow/final_timing.tcl" > "$out/timing_$corner.rpt" 2>&1 || {
        tail -n 30 "$out/timing_$corner.rpt" >&2
        exit 1
    }
done
