#!/usr/bin/env bash
# Logic flow for hesper_ctrl
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${FLOW_WORK:-$root/build/flow}
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD-flow-scripts flow folder}"
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
platform=$FLOW_HOME/platforms/ihp-sg13g2
results=$work/results/ihp-sg13g2/hesper_ctrl/base

# Yosys's abc hangs with a long TMPDIR and no terminal
export TMPDIR=/tmp
export NUM_CORES=2
export OR_SEED=42

# Start from an empty work folder so no old result is read
rm -rf "$work"
mkdir -p "$work"
cd "$work"
started=$(date +%s)

# Run the stock flow, RTL to filled GDS and its KLayout DRC
# Yosys's own read_verilog -sv reads the RTL, so read_slang is not used
echo "flow: synthesis to filled GDS in $work"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" finish drc \
    > flow.log 2>&1 || { tail -n 40 flow.log; echo "flow: the stock flow failed" >&2; exit 1; }
echo "flow: routed, filled and checked after $(( $(date +%s) - started )) s"

# Time the final database at each corner, one Liberty loaded at a time
for corner in slow fast; do
    echo "flow: timing at the $corner corner"
    case $corner in
        slow) libraries=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) libraries=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    STA_RESULTS=$results STA_LIBERTY=$libraries STA_CORNER=$corner STA_REPORT=$work/sta_$corner.rpt \
        openroad -exit -no_init -threads 1 "$root/flow/sta.tcl" > "sta_$corner.log" 2>&1 \
        || { tail -n 20 "sta_$corner.log"; echo "flow: timing at $corner failed" >&2; exit 1; }
done

# Report the run time of the flow and its tools
elapsed=$(( $(date +%s) - started ))
times > times.txt
read -r child_user child_system < <(sed -n 2p times.txt)
echo "flow: wall time $elapsed s, CPU time of the tools $child_user user and $child_system system"

# Measure the reports
/usr/bin/python3 "$root/flow/flow_figures.py" "$work"
