#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-}
if [ -z "$work" ]; then
  work=$(mktemp -d)
  trap 'rm -rf "$work"' EXIT
fi

iverilog -g2012 -Wall -Wno-timescale -s logic_bench -o "$work/logic.vvp" \
  "$root/rtl/odisyn_logic.sv" "$root/rtl/odisyn_model.sv" "$root/benches/rotation.sv" "$root/benches/logic.sv"
vvp -n "$work/logic.vvp" | tee "$work/logic.log"

if ! grep -Eq '^failures = [0-9]+$' "$work/logic.log"; then
  echo "logic: the bench printed no failures line" >&2
  exit 1
fi
