#!/usr/bin/env bash
# clock_ok counter flow
set -euo pipefail
cd "$(dirname "$0")/.."

: "${FLOW_HOME:?FLOW_HOME must point at the flow}"
export TMPDIR=/tmp
export NUM_CORES=${NUM_CORES:-2}
derate_pct=5
work=$PWD/build/flow
results=$work/results/ihp-sg13g2/clock_ok_counter/base
logs=$work/logs/ihp-sg13g2/clock_ok_counter/base
libs=$FLOW_HOME/platforms/ihp-sg13g2/lib

for tool in make yosys openroad python3; do
  command -v "$tool" >/dev/null || { echo "missing tool: $tool" >&2; exit 1; }
done

# Start from an empty folder so that no old result is read
rm -rf "$work"
mkdir -p "$work"

# Run the stock flow to the final report, without the GDS
echo "== flow" >&2
start=$(date +%s)
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG=flow/config.mk WORK_HOME="$work" \
  "$logs/6_report.log" "$results/6_final.sdc" > "$work/flow.log" 2>&1 \
  || { tail -20 "$work/flow.log" >&2; echo "flow failed, see $work/flow.log" >&2; exit 1; }
echo "flow took $(( $(date +%s) - start )) s" >&2

# Time the final database one library corner at a time, then count cells at typical
for corner in slow fast typ; do
  case $corner in
    slow) liberty=$libs/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) liberty=$libs/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    typ) liberty=$libs/sg13g2_stdcell_typ_1p20V_25C.lib ;;
  esac
  echo "== final database at $corner" >&2
  FLOW_RESULTS=$results FLOW_CORNER=$corner FLOW_DERATE_PCT=$derate_pct FLOW_LIBERTY=$liberty \
    openroad -exit -no_init -threads 1 flow/sta.tcl > "$work/sta_$corner.log" 2>&1 \
    || { tail -20 "$work/sta_$corner.log" >&2; echo "OpenSTA failed at $corner" >&2; exit 1; }
done

# Print the figures only once every report has been read
python3 flow/figures.py "$work" "$libs/sg13g2_stdcell_typ_1p20V_25C.lib"
