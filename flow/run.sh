#!/usr/bin/env bash
# Stock OpenROAD flow over the sequencer, with its route and slack figures
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
out=$(mkdir -p "${SIGNOFF_DIR:-build/flow}" && cd "${SIGNOFF_DIR:-build/flow}" && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
for tool in make openroad yosys klayout python3; do
  command -v "$tool" >/dev/null || { echo "missing tool: $tool" >&2; exit 1; }
done

rm -rf "$out"/{logs,objects,reports,results,home} "$out/flow.log"
# KLayout and Qt write their settings to HOME
orfs=(env HOME="$out/home" make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$out" NUM_CORES=2
      OPENROAD_EXE="$(command -v openroad)" YOSYS_EXE="$(command -v yosys)")

if ! "${orfs[@]}" finish > "$out/flow.log" 2>&1; then
  echo "the flow failed, see $out/flow.log" >&2
  exit 1
fi

place=ihp-sg13g2/monitor_ctrl/base
python3 -m measure.flow --corners slow fast \
  --route "$out/logs/$place/5_2_route.json" --slack "$out/reports/$place/6_corner_slack.rpt"
