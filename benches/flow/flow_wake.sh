#!/usr/bin/env bash
# lna_wake through the OpenROAD flow on sky130hd, with worst slack and route violations
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
config=$root/benches/flow/config.mk

if [[ -z "${FLOW_HOME:-}" || ! -f "$FLOW_HOME/Makefile" ]]; then
  echo "flow_wake: FLOW_HOME does not hold the OpenROAD flow" >&2
  exit 1
fi
if [[ -z "${PDK_ROOT:-}" ]]; then
  echo "flow_wake: PDK_ROOT is not set" >&2
  exit 1
fi

# Fresh run
# Only the flow's own folders go, because signoff keeps its log in the same
# place. A report left from an earlier run must never be read as this one's.
mkdir -p "$work"
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

# abc hangs with a long TMPDIR
export TMPDIR=/tmp

cd "$work"
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$config" WORK_HOME="$work" \
    NUM_CORES=2 > flow.log 2>&1; then
  tail -n 30 flow.log >&2
  echo "flow_wake: the flow failed, log in $work/flow.log" >&2
  exit 1
fi

logs=$work/logs/sky130hd/lna_wake/base
reports=$work/reports/sky130hd/lna_wake/base
results=$work/results/sky130hd/lna_wake/base
for file in "$results/6_final.odb" "$results/6_final.gds" "$results/6_final.spef"; do
  if [[ ! -s "$file" ]]; then
    echo "flow_wake: $file is missing" >&2
    exit 1
  fi
done

# Figures
# Slack comes from the per-corner report written in the final step, and must
# agree with the flow's own worst slack over both corners.
python3 "$root/benches/flow/flow_report.py" "$reports/6_corner_slack.rpt" "$logs/6_report.json" \
    "$logs/5_2_route.json" "$reports/5_route_drc.rpt"
