#!/usr/bin/env bash
# flow/run.sh: band_search (rtl/band_search.sv) through OpenROAD-flow-scripts' stock flow for
# ihp-sg13g2, then its slack and violations as figures. Hand-written.
#
#   flow/run.sh                      from the project's root; `make flow` runs it
#
# What it does:
# - copies flow/config.mk, constraint.sdc, tracks.tcl, fastroute.tcl and the RTL into its run folder
#   ($SIGNOFF_DIR when set, as a signoff command bench; else build/flow), emptied first, and runs the
#   flow's Makefile there (WORK_HOME in the run folder; nothing is written beside the flow or the
#   kit): synthesis (yosys, read_slang), floorplan, place, CTS, global and detailed route, fillers,
#   finish (OpenRCX extraction, GDS). NUM_CORES=2. The flow repairs at CORNERS = slow fast.
# - prints, from the routed design (6_final.odb with the flow's 6_final.spef), one OpenROAD session
#   for each corner with only that corner's Liberty loaded (flow/report.tcl), clocks propagated,
#   flow/constraint.sdc with its 5% derate (late 1.05, early 0.95, cells and nets):
#     slack_slow_ns = the smaller of worst setup and worst hold slack at the slow corner
#                     (sg13g2_stdcell_slow_1p08V_125C; max checks include recovery, min removal)
#     slack_fast_ns = the same at the fast corner (sg13g2_stdcell_fast_1p32V_m40C)
#     violations    = the detailed router's last DRC count (5_2_route.log, checked against
#                     5_route_drc.rpt) + the antenna check's violating nets after detailed routing
#                     (5_2_route.log) + unrouted nets (report.tcl on 6_final.odb) + Liberty's
#                     max slew, capacitance and fanout violations at each corner (report.tcl;
#                     IHP's fanout limit of 8 binds clock nets too)
# - exits non-zero, with no figure, if a tool is missing, a flow step fails, or a report is missing
#   or can't be read.
# Not done here: the flow's `make lvs` (it fails as installed) and its KLayout DRC (`make drc`).
# Wire RC is the flow's one OpenRCX set at both corners (no max/min RC corners).
# BAND_SEARCH_SV=FILE runs another RTL file in place of rtl/band_search.sv (a stand-in while working).
set -euo pipefail

die() { echo "flow/run.sh: $*" >&2; exit 1; }

here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
root=$(dirname "$here")
rtl=${BAND_SEARCH_SV:-$root/rtl/band_search.sv}
run=${SIGNOFF_DIR:-$root/build/flow}

export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
[ -f "$FLOW_HOME/Makefile" ] || die "FLOW_HOME ($FLOW_HOME) does not hold OpenROAD-flow-scripts' flow"
for tool in make yosys openroad klayout python3; do
  command -v "$tool" >/dev/null || die "$tool is not installed"
done
[ -f "$rtl" ] || die "no RTL at $rtl"

mkdir -p "$run"
run=$(cd "$run" && pwd)
src=$run/src
work=$run/orfs
rm -rf "$src" "$work"
mkdir -p "$src" "$work"
cp "$here/config.mk" "$here/constraint.sdc" "$here/tracks.tcl" "$here/fastroute.tcl" "$src/"
cp "$rtl" "$src/band_search.sv"

# The flow, in its own environment: no make flags from a calling make (its CORNER would reach the
# flow), two cores.
t0=$(date +%s)
if ! (cd "$work" && env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL \
      make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$src/config.mk" WORK_HOME="$work" \
      NUM_CORES=2 finish) >"$run/flow.log" 2>&1; then
  tail -n 30 "$run/flow.log" >&2
  die "the flow failed; its log is $run/flow.log"
fi
t1=$(date +%s)
times >"$run/times.txt"
cpu=$(awk 'NR == 2 { split($1, u, /[ms]/); split($2, s, /[ms]/); printf "%.0f", u[1] * 60 + u[2] + s[1] * 60 + s[2] }' "$run/times.txt")
echo "flow/run.sh: the flow took $((t1 - t0)) s wall, $cpu s CPU (its log: $run/flow.log)" >&2

results=$work/results/ihp-sg13g2/band_search/base
reports=$work/reports/ihp-sg13g2/band_search/base
routelog=$work/logs/ihp-sg13g2/band_search/base/5_2_route.log
for f in "$results/6_final.odb" "$results/6_final.spef" "$results/6_final.gds" "$routelog"; do
  [ -s "$f" ] || die "the flow left no $f"
done
[ -f "$reports/5_route_drc.rpt" ] || die "the flow left no $reports/5_route_drc.rpt"

# Detailed routing's violations: the router's last count in its log, which must agree with its DRC
# report (one "violation type:" line each, empty when clean).
drc=$(awk '/^\[INFO DRT-0199\] +Number of violations = [0-9]+\./ { n = $NF; sub(/\.$/, "", n) } END { if (n != "") print n }' "$routelog")
[ -n "$drc" ] || die "no violation count of detailed routing in $routelog"
drc_rpt=$(grep -c '^ *violation type:' "$reports/5_route_drc.rpt" || true)
[ "$drc" = "$drc_rpt" ] || die "detailed routing: $drc violations in its log, $drc_rpt in $reports/5_route_drc.rpt"
# The antenna check after detailed routing (check_antennas, whose report drt_antennas.log lists
# nets only when there are some): its last summary in the log.
antenna=$(awk '/^\[INFO ANT-0002\] Found [0-9]+ net violations/ { n = $4 } END { if (n != "") print n }' "$routelog")
[ -n "$antenna" ] || die "no antenna summary in $routelog"
[ -f "$reports/drt_antennas.log" ] || die "the flow left no $reports/drt_antennas.log"

platform=$FLOW_HOME/platforms/ihp-sg13g2
declare -A slack
unrouted=
electrical=0
for corner in slow fast; do
  case $corner in
    slow) lib=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) lib=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  out=$run/report_$corner
  mkdir -p "$out"
  REPORT_LIBS=$lib REPORT_ODB=$results/6_final.odb REPORT_SPEF=$results/6_final.spef \
    REPORT_SDC=$src/constraint.sdc REPORT_OUT=$out \
    openroad -no_init -no_splash -exit -threads 2 "$here/report.tcl" >"$out/report.log" 2>&1 \
    || die "the $corner report failed; its log is $out/report.log"
  grep -Eq '^set_timing_derate -early 0\.950*$' "$out/sdc_as_read.sdc" \
    && grep -Eq '^set_timing_derate -late 1\.050*$' "$out/sdc_as_read.sdc" \
    || die "the 5% derate is not in force at $corner ($out/sdc_as_read.sdc)"
  num='^-?[0-9]+([.][0-9]+)?$'
  clocks=$(awk '$1 == "report:" && $2 == "clocks" { print $3 }' "$out/report.log")
  setup=$(awk '$1 == "report:" && $2 == "setup_slack_ns" { print $3 }' "$out/report.log")
  hold=$(awk '$1 == "report:" && $2 == "hold_slack_ns" { print $3 }' "$out/report.log")
  unr=$(awk '$1 == "report:" && $2 == "unrouted_nets" { print $3 }' "$out/report.log")
  elec=$(awk '$1 == "report:" && $2 == "electrical_violations" { print $3 }' "$out/report.log")
  [ "$clocks" = 2 ] || die "$corner: expected clocks clk and vco_div, read '$clocks' ($out/report.log)"
  [[ $setup =~ $num && $hold =~ $num && $unr =~ ^[0-9]+$ && $elec =~ ^[0-9]+$ ]] \
    || die "$corner: unread slack or violation count ($out/report.log)"
  # No path at all reads as a huge slack: refuse it.
  awk -v s="$setup" -v h="$hold" 'BEGIN { exit !(s < 1e6 && h < 1e6) }' \
    || die "$corner: no timed path (setup $setup, hold $hold)"
  slack[$corner]=$(awk -v s="$setup" -v h="$hold" 'BEGIN { printf "%.4f", (s < h ? s : h) }')
  echo "flow/run.sh: $corner: worst setup $setup ns, worst hold $hold ns," \
    "$elec slew, capacitance or fanout violations" >&2
  unrouted=$unr
  electrical=$((electrical + elec))
done

echo "flow/run.sh: violations = $drc routing DRC + $antenna antenna nets + $unrouted unrouted nets" \
  "+ $electrical slew, capacitance and fanout (both corners)" >&2
echo "slack_slow_ns = ${slack[slow]}"
echo "slack_fast_ns = ${slack[fast]}"
echo "violations = $((drc + antenna + unrouted + electrical))"
