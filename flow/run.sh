#!/bin/sh
# Takes the conversion control through ORFS and prints its violations and slack.
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
flow_home=${FLOW_HOME:-/opt/orfs/flow}

# fresh copy of the design outside the sources
rm -rf "$work"
mkdir -p "$work/design/rtl"
cp "$root"/flow/config.mk "$root"/flow/*.sdc "$root"/flow/*.tcl "$work/design/"
cp "$root"/rtl/clock_gate.sv "$root"/rtl/column_code.sv "$root"/rtl/converter_control.sv "$work/design/rtl/"

make -C "$flow_home" DESIGN_CONFIG="$work/design/config.mk" WORK_HOME="$work" \
  > "$work/flow.log" 2>&1 || {
  tail -n 30 "$work/flow.log" >&2
  echo "flow: ORFS failed, see $work/flow.log" >&2
  exit 1
}

python3 "$root/flow/report.py" "$work"
