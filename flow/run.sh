#!/usr/bin/env bash
# Sequencer through the stock OpenROAD flow

set -euo pipefail
cd "$(dirname "$0")/.."

# Run the flow once for every corner of a signoff run. signoff starts one run for each corner
# at once, and the flow times its own slow and fast Liberty corners whatever SIGNOFF_CORNER is,
# so the first run builds the macro under the lock and the others read its reports. A stamp of
# the flow's inputs, written only after a finished flow, decides whether the reports are current.
work=build/flow/shared
cores=${NUM_CORES:-2}

if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
  echo "run.sh: FLOW_HOME must name the flow folder of OpenROAD-flow-scripts" >&2
  exit 1
fi

mkdir -p build/flow
exec 9>build/flow/lock
flock 9
stamp="$(cat rtl/sequencer.sv flow/* | sha256sum | cut -c 1-16) $FLOW_HOME"
echo "run.sh: rtl/sequencer.sv $(sha256sum rtl/sequencer.sv | cut -c 1-12), $cores cores" >&2

if [ -f "$work/stamp" ] && [ "$(cat "$work/stamp")" = "$stamp" ]; then
  echo "run.sh: reading the finished flow in $work (inputs $stamp)" >&2
else
  # Start from an empty work folder
  rm -rf "$work"
  mkdir -p "$work"

  # Run the flow through the final report. The flow's make lvs fails as installed, so it is not run.
  echo "run.sh: synthesis" >&2
  status=0
  make -C "$FLOW_HOME" DESIGN_CONFIG="$PWD/flow/config.mk" WORK_HOME="$PWD/$work" \
    NUM_CORES="$cores" finish 2>&1 \
    | tee "$work/flow.log" \
    | sed -un 's/^Running \S*, stage \(\S*\)$/run.sh: \1/p' >&2 || status=$?
  if [ "$status" -ne 0 ]; then
    tail -n 20 "$work/flow.log" >&2
    echo "run.sh: the flow failed with status $status, see $work/flow.log" >&2
    exit 1
  fi
  echo "$stamp" > "$work/stamp"
fi

# Read the router's last count and the slack at each corner
python3 - "$work" <<'EOF'
import json
import math
import sys
from pathlib import Path

work = Path(sys.argv[1])
logs = work / "logs/ihp-sg13g2/sequencer/base"
reports = work / "reports/ihp-sg13g2/sequencer/base"


def fail(message):
    print(f"run.sh: {message}", file=sys.stderr)
    sys.exit(1)


try:
    route = json.loads((logs / "5_2_route.json").read_text())
    violations = route["detailedroute__route__drc_errors"]
except (OSError, ValueError, KeyError) as error:
    fail(f"no router violation count in {logs / '5_2_route.json'} ({error})")
if not isinstance(violations, int) or violations < 0:
    fail(f"router violation count {violations!r} is not a count")

slack = {}
try:
    for line in (reports / "6_corner_slack.txt").read_text().splitlines():
        corner, check, value = line.split()
        slack[corner, check] = float(value)
except (OSError, ValueError) as error:
    fail(f"corner slack report unreadable ({error})")
for corner in ("slow", "fast"):
    for check in ("setup", "hold"):
        value = slack.get((corner, check))
        if value is None or not math.isfinite(value) or abs(value) > 1e6:
            fail(f"no {check} slack at the {corner} corner")
        print(f"run.sh: {corner} {check} slack {value:.4f} ns", file=sys.stderr)

try:
    final = json.loads((logs / "6_report.json").read_text())
    print(f"run.sh: {final['finish__design__instance__count__stdcell']} cells, "
          f"die {final['finish__design__die__area']:.0f} um2", file=sys.stderr)
except (OSError, ValueError, KeyError) as error:
    fail(f"no final design metrics in {logs / '6_report.json'} ({error})")

setup = min(slack[corner, "setup"] for corner in ("slow", "fast"))
hold = min(slack[corner, "hold"] for corner in ("slow", "fast"))
print(f"route_violations = {violations}")
print(f"setup_slack_ns = {setup:.4f}")
print(f"hold_slack_ns = {hold:.4f}")
EOF
