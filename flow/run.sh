#!/usr/bin/env bash
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
export PONTRIM_ROOT=$root

# yosys-abc hangs under a long TMPDIR or a dumb terminal
export TMPDIR=/tmp
export TERM=${TERM:-xterm}
[ "$TERM" = dumb ] && export TERM=xterm

for tool in yosys openroad klayout; do
  command -v "$tool" > /dev/null || { echo "missing tool: $tool" >&2; exit 1; }
done
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || { echo "FLOW_HOME is not an OpenROAD-flow-scripts flow folder" >&2; exit 1; }

rm -rf "$work"
mkdir -p "$work"
cd "$work"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" > "$work/flow.log" 2>&1 || {
  tail -n 40 "$work/flow.log" >&2
  echo "flow failed, see $work/flow.log" >&2
  exit 1
}

logs=$work/logs/ihp-sg13g2/pontrim_sar/base
reports=$work/reports/ihp-sg13g2/pontrim_sar/base
python3 "$root/tools/flow_report.py" "$reports/6_corner_slack.rpt" "$logs/6_report.json" \
  "$logs/5_2_route.json" "$reports/5_route_drc.rpt"
