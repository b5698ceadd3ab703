#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
netlist=${1:-$root/build/flow/odisyn_logic_final.v}
cells=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
work=${SIGNOFF_DIR:-}
if [ -z "$work" ]; then
  work=$(mktemp -d)
  trap 'rm -rf "$work"' EXIT
fi

if [ ! -f "$netlist" ]; then
  echo "reset: no routed netlist at $netlist, which make flow writes" >&2
  exit 1
fi

# both views define odisyn_logic, so each has a compile of its own
total=0
wrong_total=0

run_view() {
  local view=$1
  shift
  # the kit's cell models draw a warning for each of their conditional edge paths
  if ! iverilog -g2012 -Wno-timescale -s reset_bench -o "$work/reset_$view.vvp" \
      "$@" "$root/benches/rotation.sv" "$root/benches/reset.sv" 2> "$work/reset_$view.compile.log"; then
    cat "$work/reset_$view.compile.log" >&2
    exit 1
  fi
  grep -v 'sorry: ifnone with an edge-sensitive path' "$work/reset_$view.compile.log" >&2 || true

  vvp -n "$work/reset_$view.vvp" "+view=$view" | tee "$work/reset_$view.log"

  local count
  count=$(sed -n "s/^${view}_unknown_outputs = \([0-9][0-9]*\)\$/\1/p" "$work/reset_$view.log")
  if [ -z "$count" ]; then
    echo "reset: the $view view printed no count" >&2
    exit 1
  fi
  total=$((total + count))

  # the clocked codes must also decode as the bench's own rotation
  local wrong
  wrong=$(sed -n "s/^${view}_wrong_lines = \([0-9][0-9]*\)\$/\1/p" "$work/reset_$view.log")
  if [ -z "$wrong" ]; then
    echo "reset: the $view view printed no count of wrong lines" >&2
    exit 1
  fi
  wrong_total=$((wrong_total + wrong))
}

run_view rtl "$root/rtl/odisyn_logic.sv"
run_view netlist "$cells/sg13g2_udp.v" "$cells/sg13g2_stdcell.v" "$netlist"

echo "unknown_outputs = $total"

if [ "$wrong_total" -ne 0 ]; then
  echo "reset: $wrong_total clocked codes decoded wrong with every line known" >&2
  exit 1
fi
