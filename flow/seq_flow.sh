#!/usr/bin/env bash
#------------------------------------------------------------------------------
# seq_flow.sh  sequencer through the OpenROAD flow on sky130hd
#------------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
run=$(realpath -m "${SIGNOFF_DIR:-$root/build/seq_flow}")
flow=(make -C "$run" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk"
      WORK_HOME="$run" NUM_CORES=2)

# Error lines only, because a failed run must print nothing like a figure
errors() {
    grep -E 'ERROR|Error' "$1" | grep -v '=' | tail -10 >&2 || true
}

# Stock flow from scratch, run from the run folder so that nothing lands in
# FLOW_HOME
mkdir -p "$run"
rm -rf "$run/logs" "$run/objects" "$run/reports" "$run/results"
if ! "${flow[@]}" finish > "$run/flow.log" 2>&1; then
    errors "$run/flow.log"
    echo "seq_flow: the OpenROAD flow failed, see $run/flow.log" >&2
    exit 1
fi

# Sign-off timing, one Liberty corner of the flow per session
results=$run/results/sky130hd/az_sequencer/base
reports=$run/reports/sky130hd/az_sequencer/base
logs=$run/logs/sky130hd/az_sequencer/base
for corner in slow fast; do
    setting=$("${flow[@]}" -s "print-${corner^^}_LIB_FILES")
    SEQ_STA_ODB=$results/6_final.odb \
    SEQ_STA_SPEF=$results/6_final.spef \
    SEQ_STA_SDC=$root/flow/constraint.sdc \
    SEQ_STA_LIB=${setting#*: } \
        openroad -no_init -no_splash -threads 2 -exit "$root/flow/seq_sta.tcl" \
        > "$run/sta_$corner.log" 2>&1 || {
        errors "$run/sta_$corner.log"
        echo "seq_flow: OpenSTA failed at the $corner corner" >&2
        exit 1
    }
done

python3 "$root/flow/seq_figures.py" --slow "$run/sta_slow.log" --fast "$run/sta_fast.log" \
    --route-report "$reports/5_route_drc.rpt" --route-log "$logs/5_2_route.log"
