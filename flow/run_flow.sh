#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
work=$(mkdir -p "$work" && cd "$work" && pwd)
orfs=$work/orfs
: "${FLOW_HOME:?FLOW_HOME is not set}"

# FLOW
# make runs from the scratch folder because some steps write into their working directory.
rm -rf "$orfs"
mkdir -p "$orfs"
cd "$orfs"
if ! make -f "$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$orfs" NUM_CORES=2 \
        finish > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    echo "flow failed, see $work/flow.log" >&2
    exit 1
fi

# FIGURES
python3 - "$orfs/logs/ihp-sg13g2/idac_seq/base" <<'PYTHON'
import json
import math
import sys
from pathlib import Path

logs = Path(sys.argv[1])
figures = {
    "setup_slack_ns": ("6_report.json", "finish__timing__setup__ws"),
    "hold_slack_ns": ("6_report.json", "finish__timing__hold__ws"),
    "route_violations": ("5_2_route.json", "detailedroute__route__drc_errors"),
}
missing = False
for name, (log, key) in figures.items():
    try:
        value = float(json.loads((logs / log).read_text())[key])
    except (OSError, ValueError, KeyError, TypeError) as error:
        print(f"cannot read {key} from {log}: {error}", file=sys.stderr)
        missing = True
        continue
    if not math.isfinite(value):
        print(f"{key} in {log} is {value}", file=sys.stderr)
        missing = True
        continue
    print(f"{name} = {int(value) if name == 'route_violations' else value:.6g}")
sys.exit(1 if missing else 0)
PYTHON
