#!/usr/bin/env bash
# the sequencer through the stock OpenROAD flow (sky130hd, slow and fast Liberty, 5 % derate): violations,
# slack_slow_ns, slack_fast_ns from its reports; non-zero exit on any missing report or number
set -uo pipefail
root=$(pwd)
[ -f rtl/sequencer.sv ] && [ -f flow/config.mk ] || { echo "flow/run.sh: run from the project's root"; exit 2; }
: "${FLOW_HOME:?FLOW_HOME not set}" "${PDK_ROOT:?PDK_ROOT not set}"
work=$root/build/flow
# one run at a time in build/flow (a spec run and a fault's clean run may start together)
mkdir -p build
exec 9>build/flow.lock
flock 9
rm -rf "$work"; mkdir -p "$work"
reports=$work/reports/sky130hd/kagres_sequencer/base
results=$work/results/sky130hd/kagres_sequencer/base
logs=$work/logs/sky130hd/kagres_sequencer/base

t0=$(date +%s)
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" KAGRES_ROOT="$root" \
    >"$work/flow.log" 2>&1
rc=$?
echo "flow_seconds = $(( $(date +%s) - t0 ))"
if [ $rc -ne 0 ]; then tail -30 "$work/flow.log"; echo "flow/run.sh: the flow failed (build/flow/flow.log)"; exit 1; fi

fail() { echo "flow/run.sh: $*"; exit 1; }
for f in "$results/6_final.gds" "$results/6_final.sdc" "$reports/5_route_drc.rpt" \
         "$reports/6_kagres_antenna.rpt" "$reports/6_kagres_unrouted.rpt" \
         "$reports/6_kagres_slack_slow.rpt" "$reports/6_kagres_slack_fast.rpt"; do
    [ -f "$f" ] || fail "missing ${f#$root/}"
done
# the derate must reach the final constraints that the reports were made with
grep -q 'set_timing_derate.*-early.*0\.95' "$results/6_final.sdc" &&
grep -q 'set_timing_derate.*-late.*1\.05' "$results/6_final.sdc" || fail "derate not in 6_final.sdc"

# detailed route's DRC report: one "violation type" entry per violation (empty file when clean)
drc=$(grep -c -i 'violation type' "$reports/5_route_drc.rpt")
# ... and the router's own last count in its log, which must agree
drl=$(sed -n 's/.*Number of violations = \([0-9]\+\).*/\1/p' "$logs/5_2_route.log" | tail -1)
[ -n "$drl" ] || fail "no violation count in 5_2_route.log"
[ "$drc" -eq "$drl" ] || fail "5_route_drc.rpt holds $drc violations, 5_2_route.log says $drl"
# check_antennas on the routed design: nets in violation
ant=$(sed -n 's/^antenna_net_violations = \([0-9]\+\)$/\1/p' "$reports/6_kagres_antenna.rpt")
# nets of two pins or more that hold no wire (flow/corner_slack.tcl)
unr=$(sed -n 's/^unrouted_nets = \([0-9]\+\)$/\1/p' "$reports/6_kagres_unrouted.rpt")
chk=$(sed -n 's/^signal_nets_checked = \([0-9]\+\)$/\1/p' "$reports/6_kagres_unrouted.rpt")
[ "${chk:-0}" -gt 0 ] || fail "no signal nets checked for routing in 6_kagres_unrouted.rpt"
[ -n "$ant" ] || fail "no antenna count in 6_kagres_antenna.rpt"
[ -n "$unr" ] || fail "no unrouted count in 6_kagres_unrouted.rpt"
echo "drc_violations = $drc"
echo "antenna_violations = $ant"
echo "unrouted_nets = $unr"
echo "violations = $(( drc + ant + unr ))"

# worst slack at each corner: report_checks prints the worst path of each path group (p1, and
# asynchronous for the recovery and removal of PD), setup (max) first, then hold (min)
re='^ *-?[0-9.]+ +slack \((MET|VIOLATED)\)'
worst() { grep -E "$re" | awk '{print $1}' | sort -g | head -1; }
for c in slow fast; do
    r=$reports/6_kagres_slack_$c.rpt
    su=$(sed -n '/^==== setup/,/^==== hold/p' "$r" | worst)
    ho=$(sed -n '/^==== hold/,$p' "$r" | worst)
    [ -n "$su" ] && [ -n "$ho" ] || fail "$c: no setup or no hold slack in ${r#$root/}"
    echo "setup_${c}_ns = $su"
    echo "hold_${c}_ns = $ho"
    echo "slack_${c}_ns = $(printf '%s\n%s\n' "$su" "$ho" | sort -g | head -1)"
    eval "su_$c=$su ho_$c=$ho"
done

# the flow's own final report (6_finish.rpt, both corners at once) must agree to its 2 decimals:
# report_worst_slack for setup, report_checks -path_delay min for hold
fin=$reports/6_finish.rpt
[ -f "$fin" ] || fail "missing ${fin#$root/}"
ws=$(sed -n 's/^worst slack max \(-\?[0-9.]\+\)$/\1/p' "$fin" | head -1)
wh=$(awk '/^finish report_checks -path_delay min$/{f=1;next} /^finish report_checks/{f=0} f' "$fin" | worst)
[ -n "$ws" ] && [ -n "$wh" ] || fail "no worst setup or hold slack in 6_finish.rpt"
awk -v a="$ws" -v b="$su_slow" -v c="$su_fast" -v d="$wh" -v e="$ho_slow" -v f="$ho_fast" 'BEGIN {
    s = (b < c) ? b : c; h = (e < f) ? e : f
    ok = (a - s < 0.006 && s - a < 0.006 && d - h < 0.006 && h - d < 0.006)
    if (!ok) printf "flow/run.sh: 6_finish.rpt reads setup %s, hold %s; the corners %s, %s\n", a, d, s, h
    exit !ok }' || exit 1
