#!/bin/bash
set -euo pipefail

cd "$(dirname "$0")/.."
root=$PWD
top=${1:-mitdrop_logic}
if (($# > 1)); then
    sources=("${@:2}")
else
    sources=(rtl/*.sv)
fi
for i in "${!sources[@]}"; do
    sources[i]=$(realpath -e "${sources[i]}")
done

work=$root/build/flow
log=$work/$top.log
figures=$work/$top.figures
rm -rf "$work"/{logs,objects,reports,results}/sky130hd/"$top" "$log" "$figures"
mkdir -p "$work"

# abc hangs where TMPDIR is a long path
export TMPDIR=/tmp
orfs=(make -C "${FLOW_HOME:-/opt/orfs/flow}" --no-print-directory
      DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work"
      DESIGN_NAME="$top" VERILOG_FILES="${sources[*]}"
      NUM_CORES="${NUM_CORES:-1}")

fail() {
    echo "flow: $1, see $log" >&2
    exit 1
}

"${orfs[@]}" route >"$log" 2>&1 || fail "the stock flow stopped"

for corner in slow fast; do
    LOGIC_CORNER=$corner LOGIC_FIGURES=$figures "${orfs[@]}" run \
        RUN_SCRIPT="$root/flow/report.tcl" RUN_LOG_NAME_STEM="7_report_$corner" \
        >>"$log" 2>&1 || fail "the $corner report stopped"
done

metrics=$work/logs/sky130hd/$top/base/5_2_route.json
violations=$(sed -nE 's/^\s*"detailedroute__route__drc_errors": *([0-9]+),?$/\1/p' "$metrics" || true)
[[ $violations =~ ^[0-9]+$ ]] || fail "no violation count in $metrics"
echo "violations = $violations" >>"$figures"

pattern='^(slack_slow_ns|slack_fast_ns|violations) = -?[0-9]+(\.[0-9]+)?$'
names=$({ grep -E "$pattern" "$figures" || true; } | cut -d' ' -f1 | sort -u | wc -l)
lines=$(wc -l <"$figures")
((names == 3 && lines == 3)) || fail "unexpected lines in $figures"
cat "$figures"
