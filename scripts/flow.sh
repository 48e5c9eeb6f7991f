#!/bin/sh
# alabq_sar through the OpenROAD flow

set -eu

root=$(pwd)
config=$root/flow/config.mk
sdc=$root/flow/constraint.sdc
work=$root/build/flow
results=$work/results/sky130hd/alabq_sar/base
reports=$work/reports/sky130hd/alabq_sar/base
logs=$work/logs/sky130hd/alabq_sar/base
netlist=${SIGNOFF_NETLIST:-$root/build/sar/alabq_sar.sp}
cores=${NUM_CORES:-2}

fail() {
  echo "flow: error: $*" >&2
  exit 1
}

# Check the tools and the kit
for tool in openroad yosys sta python3 make; do
  command -v "$tool" >/dev/null 2>&1 || fail "$tool not found on PATH"
done
[ -n "${FLOW_HOME:-}" ] || fail "FLOW_HOME is not set, point it to the flow folder of OpenROAD-flow-scripts"
[ -f "$FLOW_HOME/Makefile" ] || fail "$FLOW_HOME/Makefile not found, check FLOW_HOME"
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set, point it to the folder that holds sky130A"
[ -d "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib" ] || fail "no sky130_fd_sc_hd Liberty under $PDK_ROOT/sky130A, check PDK_ROOT"
[ -f "$config" ] || fail "$config not found, run from the project root"
[ -f "$netlist" ] || fail "$netlist not found, make sar writes it"

# Pass the tools to ORFS
# ORFS looks for them in its own install folder, so the ones checked above are
# named to it.
orfs() {
  make -C "$FLOW_HOME" --no-print-directory DESIGN_CONFIG="$config" WORK_HOME="$work" NUM_CORES="$cores" \
    OPENROAD_EXE="$(command -v openroad)" YOSYS_EXE="$(command -v yosys)" OPENSTA_EXE="$(command -v sta)" "$@"
}

# Find the corner views
slow_lib=$(orfs print-SLOW_LIB_FILES 2>/dev/null | sed -n 's/^SLOW_LIB_FILES: //p')
fast_lib=$(orfs print-FAST_LIB_FILES 2>/dev/null | sed -n 's/^FAST_LIB_FILES: //p')
for lib in "$slow_lib" "$fast_lib"; do
  [ -n "$lib" ] && [ -f "$lib" ] || fail "corner Liberty '$lib' from $config not found"
done

# Run the flow from a clean folder
# TMPDIR is set because abc can hang without it.
rm -rf "$work"
mkdir -p "$work"
export TMPDIR=/tmp
echo "flow: running ORFS on $cores cores, log in build/flow/flow.log" >&2
orfs finish >"$work/flow.log" 2>&1 || {
  tail -n 20 "$work/flow.log" >&2
  fail "ORFS stopped, see build/flow/flow.log"
}
[ -f "$results/6_final.v" ] && [ -f "$results/6_final.spef" ] || fail "ORFS left no 6_final.v and 6_final.spef"

# Time the routed design at each corner
for corner in slow fast; do
  case $corner in
    slow) lib=$slow_lib ;;
    fast) lib=$fast_lib ;;
  esac
  echo "flow: timing the routed design at the $corner corner" >&2
  FLOW_RESULTS=$results FLOW_CORNER=$corner FLOW_LIBERTY=$lib FLOW_SDC=$sdc \
    FLOW_REPORT=$work/timing_$corner.rpt \
    sta -no_init -exit "$root/scripts/flow_sta.tcl" >"$work/timing_$corner.log" 2>&1 ||
    fail "OpenSTA failed at the $corner corner, see build/flow/timing_$corner.log"
done

# Check the block against the simulated view and print the figures
# A routed block whose ports or register count differ from the view in
# $netlist was built from other RTL, so it gives no figures.
echo "flow: checking the routed ports and registers against $netlist" >&2
python3 "$root/scripts/flow_figures.py" \
  --netlist "$netlist" --routed "$results/6_final.v" \
  --drc "$reports/5_route_drc.rpt" --metrics "$logs/5_2_route.json" \
  --timing "$work/timing_slow.rpt" "$work/timing_fast.rpt"
