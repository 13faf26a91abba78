#!/usr/bin/env bash
# lna_wake through the OpenROAD flow on sky130hd, with worst slack and route violations
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
config=$root/flow/lna_wake/config.mk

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
python3 - "$reports/6_corner_slack.rpt" "$logs/6_report.json" \
    "$logs/5_2_route.json" "$reports/5_route_drc.rpt" <<'EOF'
import json
import math
import sys

corner_report, final_metrics, route_metrics, drc_report = sys.argv[1:]


def fail(message):
    sys.exit(f"flow_wake: {message}")


def number(text, what):
    try:
        value = float(text)
    except (TypeError, ValueError):
        fail(f"{what} is not a number: {text!r}")
    if not math.isfinite(value):
        fail(f"{what} is not finite: {text!r}")
    return value


def metrics(path):
    try:
        with open(path) as stream:
            return json.load(stream)
    except (OSError, ValueError) as error:
        fail(f"cannot read {path}: {error}")


slack = {}
try:
    with open(corner_report) as stream:
        lines = [line.split() for line in stream if line.strip()]
except OSError as error:
    fail(f"cannot read {corner_report}: {error}")
for fields in lines:
    if len(fields) != 4 or fields[1] not in ("setup", "hold"):
        fail(f"unexpected line in {corner_report}: {' '.join(fields)}")
    corner, check, value, _ = fields
    slack[corner, check] = number(value, f"{check} slack at {corner}")
for corner in ("slow", "fast"):
    for check in ("setup", "hold"):
        if (corner, check) not in slack:
            fail(f"no {check} slack at corner {corner} in {corner_report}")

final = metrics(final_metrics)
worst = {}
for check in ("setup", "hold"):
    worst[check] = min(value for (_, name), value in slack.items() if name == check)
    key = f"finish__timing__{check}__ws"
    if key not in final:
        fail(f"{key} is missing from {final_metrics}")
    flow_worst = number(final[key], key)
    if abs(flow_worst - worst[check]) > 1e-3:
        fail(f"{check} slack {worst[check]} over the corners against {flow_worst} in {key}")

route = metrics(route_metrics)
key = "detailedroute__route__drc_errors"
if key not in route:
    fail(f"{key} is missing from {route_metrics}")
violations = number(route[key], key)
if violations != int(violations) or violations < 0:
    fail(f"{key} is not a count: {route[key]!r}")
try:
    with open(drc_report) as stream:
        listed = sum(line.startswith("violation type:") for line in stream)
except OSError as error:
    fail(f"cannot read {drc_report}: {error}")
if listed != violations:
    fail(f"{drc_report} lists {listed} violations against {int(violations)} in {key}")

print(f"setup_slack_ns = {worst['setup']:.4f}")
print(f"hold_slack_ns = {worst['hold']:.4f}")
print(f"route_violations = {int(violations)}")
EOF
