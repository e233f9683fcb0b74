#!/usr/bin/env bash
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow

# a fresh work folder every run, since the flow's make rules do not follow config.mk
rm -rf "$work"
mkdir -p "$work"

make -C "${FLOW_HOME:-/opt/orfs/flow}" DESIGN_CONFIG="$root/flow/config.mk" FLOW_ROOT="$root" WORK_HOME="$work" \
  > "$work/flow.log" 2>&1 || { tail -n 40 "$work/flow.log" >&2; exit 1; }

python3 "$root/flow/report.py" "$work"
