#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run.sh  stock OpenROAD flow of gp_logic, with its figures
# ----------------------------------------------------------------------------
set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
export PROJECT_ROOT="$root"
export FLOW_HOME="${FLOW_HOME:-/opt/orfs/flow}"
work="$root/build/flow"
platform="$FLOW_HOME/platforms/ihp-sg13g2"
results="$work/results/ihp-sg13g2/gp_logic/base"
logs="$work/logs/ihp-sg13g2/gp_logic/base"

fail() {
    echo "flow: $*" >&2
    exit 1
}

# yosys-abc hangs when TMPDIR is long, so give it a short one.
export TMPDIR="$(mktemp -d /tmp/gpf.XXXXXX)"
trap 'rm -rf "$TMPDIR"' EXIT

# ---- stock flow ----
rm -rf "$work"
mkdir -p "$work"
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 \
    > "$work/flow.log" 2>&1 || fail "the flow stopped, see build/flow/flow.log"

# ---- slack per corner ----
for file in 6_final.odb 6_final.sdc 6_final.spef; do
    [ -f "$results/$file" ] || fail "$results/$file is missing"
done
export FLOW_RESULTS="$results"
export SLOW_LIB="$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib"
export FAST_LIB="$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib"
for corner in slow fast; do
    FLOW_CORNER="$corner" openroad -no_init -no_splash -exit "$root/flow/slack.tcl" \
        > "$work/slack_$corner.log" 2>&1 || fail "slack at $corner failed, see build/flow/slack_$corner.log"
done

# ---- switching record of the routed netlist ----
cells="$platform/verilog/sg13g2_stdcell.v"
iverilog -g2012 -o "$work/activity.vvp" -s activity_tb "$cells" "$results/6_final.v" "$root/flow/activity_tb.sv" \
    > "$work/activity.log" 2>&1 || fail "the activity run did not compile, see build/flow/activity.log"
(cd "$work" && vvp -n activity.vvp >> activity.log 2>&1) || fail "the activity run failed, see build/flow/activity.log"
grep -q "^activity_cycles = " "$work/activity.log" || fail "the activity run did not finish, see build/flow/activity.log"

# ---- power per corner ----
ACTIVITY_VCD="$work/activity.vcd" ACTIVITY_SCOPE="activity_tb/logic_block" \
    openroad -no_init -no_splash -exit "$root/flow/power.tcl" \
    > "$work/power.log" 2>&1 || fail "the power report failed, see build/flow/power.log"

# ---- figures ----
cd "$root"
python3 -m gourdpulse.flow "$logs/5_2_route.json" "$work/slack_slow.log" "$work/slack_fast.log" \
    --power "$work/power.log" --channel "${SIGNOFF_DIR:-$work}/channel"
