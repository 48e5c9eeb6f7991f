#!/bin/sh
# alabq_sar testbench driver

set -u

root=$(cd "$(dirname "$0")/../.." && pwd)
out="$root/build/sar/tests"
bench="$root/tests/sar/alabq_sar_tb.sv"

# Check the tools
for tool in iverilog vvp; do
  if ! command -v "$tool" >/dev/null 2>&1; then
    echo "sar tests: error: $tool not found" >&2
    exit 1
  fi
done
mkdir -p "$out"

# Compile, run and judge one view of the design
run_bench() {
  name=$1
  shift
  echo "sar tests: compiling the $name"
  if ! iverilog -g2012 -Wall -Wno-timescale "$@" \
      -o "$out/$name.vvp" "$bench"; then
    echo "sar tests: error: compiling the $name failed" >&2
    return 1
  fi

  echo "sar tests: running the $name"
  { vvp -n "$out/$name.vvp" 2>&1; echo "$?" >"$out/$name.status"; } | tee "$out/$name.log"
  status=$(cat "$out/$name.status")

  summary=$(grep -E '^[0-9]+ passed, [0-9]+ failed$' "$out/$name.log" | tail -n 1)
  if [ -z "$summary" ] || [ "$status" -ne 0 ]; then
    echo "sar tests: error: the $name bench did not finish (exit status $status)" >&2
    return 1
  fi
  passed=${summary%% *}
  failed=$(echo "$summary" | sed 's/.*, \([0-9]*\) failed/\1/')
  if [ "$failed" -ne 0 ] || [ "$passed" -eq 0 ]; then
    echo "sar tests: FAILED on the $name ($summary)" >&2
    return 1
  fi
  echo "sar tests: $name, all $passed cases passed"
}

run_bench rtl "$root/rtl/alabq_sar.sv" || exit 1

# Run the mapped netlist too when asked (--netlist, after make sar)
if [ "${1:-}" = "--netlist" ]; then
  netlist="$root/build/sar/alabq_sar.v"
  models="${PDK_ROOT:-}/sky130A/libs.ref/sky130_fd_sc_hd/verilog"
  if [ ! -f "$netlist" ]; then
    echo "sar tests: error: $netlist not found, run make sar first" >&2
    exit 1
  fi
  if [ ! -f "$models/sky130_fd_sc_hd.v" ]; then
    echo "sar tests: error: cell models not found under $models, check PDK_ROOT" >&2
    exit 1
  fi
  run_bench netlist -DFUNCTIONAL -DUNIT_DELAY=#1 \
    "$models/primitives.v" "$models/sky130_fd_sc_hd.v" "$netlist" || exit 1
fi
