#!/bin/sh
# Sequencer place and route in ORFS (sky130hd): prints violations, slack_slow_ns and slack_fast_ns.
set -eu

root=$(pwd)
out=${SIGNOFF_DIR:-$root/build/flow}
lib=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.ref/sky130_fd_sc_hd/lib
platform=${FLOW_HOME:?FLOW_HOME is not set}/platforms/sky130hd

die() {
  echo "flow: $*" >&2
  exit 1
}

# inputs
for f in build/seq/verda_seq.v flow/config.mk flow/constraint.sdc flow/keep.tcl flow/sta.tcl \
    "$platform/pdn.tcl"; do
  test -f "$f" || die "missing $f"
done
for f in rtl/verda_seq.sv syn/verda_seq.ys; do
  test "$f" -nt build/seq/verda_seq.v && die "build/seq/verda_seq.v is older than $f (make seq)"
done

# Every run starts from an empty work folder.
mkdir -p "$out"
work=$(cd "$out" && pwd)/orfs
rm -rf "$work"
mkdir -p "$work"

# The platform's grid names its supplies VDD and VSS; the macro's are VPWR and VGND.
sed -e 's/-net {VDD}/-net {VPWR}/' -e 's/-net {VSS}/-net {VGND}/' \
    -e 's/-power {VDD} -ground {VSS}/-power {VPWR} -ground {VGND}/' "$platform/pdn.tcl" > "$work/pdn.tcl"
test "$(grep -c 'VDD}\|VSS}' "$work/pdn.tcl")" -eq 0 || die "supply names left in $work/pdn.tcl"
test "$(grep -c 'VPWR}\|VGND}' "$work/pdn.tcl")" -eq 10 || die "unexpected platform grid $platform/pdn.tcl"

# place and route, without the flow's own LVS
start=$(date +%s)
(cd "$work" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" VERDA_ROOT="$root" \
    WORK_HOME="$work" FLOW_VARIANT=base NUM_CORES=2 finish) > "$work/flow.log" 2>&1 ||
  die "ORFS stopped, see $work/flow.log"
echo "flow: ORFS finished in $(($(date +%s) - start)) s"

results=$work/results/sky130hd/verda_seq/base
reports=$work/reports/sky130hd/verda_seq/base

# Routed timing, one Liberty per session. Each corner is judged at both of the
# kit's Liberty files near the specification's temperatures; the flow itself
# repairs at the colder one of each.
set -- slow ss_n40C_1v60 slow ss_100C_1v60 fast ff_n40C_1v95 fast ff_100C_1v95
args=
while [ $# -gt 0 ]; do
  corner=$1 view=$2
  shift 2
  report=$work/sta_${corner}_$view.rpt
  test -f "$lib/sky130_fd_sc_hd__$view.lib" || die "missing $lib/sky130_fd_sc_hd__$view.lib"
  FLOW_ODB=$results/6_final.odb FLOW_SPEF=$results/6_final.spef FLOW_LIB=$lib/sky130_fd_sc_hd__$view.lib \
  FLOW_SDC=$root/flow/constraint.sdc FLOW_CORNER=$corner \
    openroad -no_init -threads 2 -exit flow/sta.tcl > "$report" 2>&1 ||
    die "OpenSTA stopped at $view, see $report"
  FLOW_ODB=$results/6_final.odb FLOW_SPEF=$results/6_final.spef FLOW_LIB=$lib/sky130_fd_sc_hd__$view.lib \
  FLOW_SDC=$root/flow/constraint.sdc \
    openroad -no_init -threads 2 -exit flow/enable.tcl >> "$report" 2>&1 ||
    die "OpenSTA stopped on the clock gate's enable at $view, see $report"
  echo "flow: $view $(grep -E '^(worst|enable) slack' "$report" | tr '\n' ' ')"
  args="$args --$corner $report"
done

python3 -m verda.flow_report --route-log "$work/logs/sky130hd/verda_seq/base/5_2_route.log" \
  --drc "$reports/5_route_drc.rpt" $args
