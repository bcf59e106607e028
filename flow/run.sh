#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
export PROJECT_ROOT=$root

: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
[ -f "$root/rtl/sram_bist.sv" ] || { echo "run.sh: rtl/sram_bist.sv is missing" >&2; exit 1; }

shopt -s nullglob

# macro timing from the model
# Every corner's include must give all seven delays. The read access (the sum of the first five) is
# taken at its largest for the -max input delay of mem_dout and at its smallest for the -min.
read -r access_max access_min setup hold < <(python3 - "$root"/model/timing/*/sram16x16_timing.svh <<'PY'
import re, sys
names = ["CLOCK_TO_Q_NS", "START_NS", "WORDLINE_NS", "REPLICA_NS", "OUTPUT_NS", "SETUP_NS", "HOLD_NS"]
corners = []
for path in sys.argv[1:]:
    try:
        text = open(path).read()
    except OSError as error:
        sys.exit(f"run.sh: cannot read {path}: {error}")
    values = {}
    for name in names:
        found = re.findall(rf"localparam\s+real\s+{name}\s*=\s*([-+0-9.eE]+)\s*;", text)
        if len(found) != 1:
            sys.exit(f"run.sh: {path} gives {name} {len(found)} times")
        values[name] = float(found[0])
    corners.append(values)
if not corners:
    sys.exit("run.sh: no model/timing/*/sram16x16_timing.svh to read")
access = [sum(c[n] for n in names[:5]) for c in corners]
figures = [max(access), min(access), max(c["SETUP_NS"] for c in corners), max(c["HOLD_NS"] for c in corners)]
print(" ".join(f"{value:.6g}" for value in figures))
PY
)
[ -n "${hold:-}" ] || { echo "run.sh: no macro timing read from the model" >&2; exit 1; }
export BIST_ACCESS_MAX_NS=$access_max BIST_ACCESS_MIN_NS=$access_min
export BIST_MACRO_SETUP_NS=$setup BIST_MACRO_HOLD_NS=$hold
echo "mem_dout access $access_min to $access_max ns, macro setup $setup ns, hold $hold ns" >&2

# hardening
# abc writes its scratch files under TMPDIR, which must be a plain local folder
export TMPDIR=/tmp
rm -rf "$work"
mkdir -p "$work"
cd "$work"
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" NUM_CORES=2 finish > flow.log 2>&1; then
    tail -n 40 flow.log >&2
    echo "run.sh: the flow failed, see build/flow/flow.log" >&2
    exit 1
fi

# figures
# Slacks are the final report's worst over both corners, derated, on the extracted parasitics
# (6_report.json). The violation count is the detailed router's last one (5_2_route.json).
python3 - logs/sky130hd/sram_bist/base <<'PY'
import json, math, sys
logs = sys.argv[1]
figures = [
    ("setup_slack_ns", "6_report.json", "finish__timing__setup__ws"),
    ("hold_slack_ns", "6_report.json", "finish__timing__hold__ws"),
    ("route_violations", "5_2_route.json", "detailedroute__route__drc_errors"),
]
lines = []
for name, report, key in figures:
    try:
        value = json.load(open(f"{logs}/{report}"))[key]
    except (OSError, ValueError, KeyError) as error:
        sys.exit(f"run.sh: no {name} in {report}: {error!r}")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        sys.exit(f"run.sh: {report} gives {key} = {value!r}")
    lines.append(f"{name} = {value:.4f}" if name.endswith("_ns") else f"{name} = {int(value)}")
print("\n".join(lines))
PY
