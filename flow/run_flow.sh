#!/usr/bin/env bash
# The controller through the stock OpenROAD flow, with its violations and worst slack as figures
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
flow_home=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}

fail() {
    echo "run_flow: $*" >&2
    exit 1
}

# fresh run
mkdir -p "$work"
rm -rf "$work"/{logs,objects,reports,results}

# The platform's DRC deck asks KLayout for four threads, so it runs from a copy that asks for one.
drc_deck=$work/sky130hd_one_thread.lydrc
sed 's/^threads([0-9]*)/threads(1)/' "$flow_home/platforms/sky130hd/drc/sky130hd.lydrc" > "$drc_deck"
grep -q '^threads(1)' "$drc_deck" || fail "no thread setting in the platform's DRC deck"

# Yosys's abc can hang when TERM is unset and TMPDIR is long, so the flow gets a short TMPDIR.
export TMPDIR=/tmp

make -C "$work" -f "$flow_home/Makefile" \
    DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=1 KLAYOUT_DRC_FILE="$drc_deck" \
    finish drc > "$work/flow.log" 2>&1 || fail "flow stopped, see $work/flow.log"

logs=$work/logs/sky130hd/thermo_ctrl/base
reports=$work/reports/sky130hd/thermo_ctrl/base

python3 - "$logs" "$reports" <<'EOF'
import json, pathlib, re, sys
from xml.etree import ElementTree

logs, reports = map(pathlib.Path, sys.argv[1:])

def fail(message):
    sys.exit(f"run_flow: {message}")

def number(table, key):
    value = table.get(key)
    if not isinstance(value, (int, float)):
        fail(f"no number for {key}")
    return value

# violations
route_metrics = logs / "5_2_route.json"
if not route_metrics.is_file():
    fail(f"no {route_metrics}")
route = json.loads(route_metrics.read_text())
route_drc = number(route, "detailedroute__route__drc_errors")
antenna = number(route, "detailedroute__antenna__violating__nets")
markers = reports / "6_drc.lyrdb"
if not markers.is_file():
    fail(f"no {markers}")
try:
    database = ElementTree.parse(markers).getroot()
except ElementTree.ParseError as error:
    fail(f"unreadable {markers}: {error}")
if database.find("items") is None:
    fail(f"no item list in {markers}")
klayout_drc = len(database.findall("items/item"))

# worst slack over both corners
path = reports / "6_corner_slack.rpt"
if not path.is_file():
    fail(f"no {path}")
slack = {}
section = None
for line in path.read_text().splitlines():
    if match := re.fullmatch(r"corner (\w+) (setup|hold)", line.strip()):
        section = match.groups()
        slack[section] = []
    elif match := re.fullmatch(r"\S+\s+(-?\d+\.\d+)", line.strip()):
        if section is None:
            fail(f"slack outside a corner in {path}")
        slack[section].append(float(match.group(1)))
    elif line.strip() and not re.fullmatch(r"Group\s+Slack|-+", line.strip()):
        fail(f"unparsed line in {path}: {line.strip()}")
worst = {}
for check in ("setup", "hold"):
    values = []
    for corner in ("slow", "fast"):
        if not slack.get((corner, check)):
            fail(f"no {check} slack for corner {corner} in {path}")
        values += slack[(corner, check)]
    worst[check] = min(values)

print(f"violations = {route_drc + antenna + klayout_drc}")
print(f"setup_slack_ns = {worst['setup']:.4f}")
print(f"hold_slack_ns = {worst['hold']:.4f}")
EOF
