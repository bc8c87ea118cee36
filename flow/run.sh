#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run.sh   trim register through the stock ORFS flow
# ----------------------------------------------------------------------------
set -euo pipefail

here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
work=${1:-$here/../build/flow}
cores=${FLOW_CORES:-3}

fail() {
    echo "flow: $*" >&2
    exit 1
}

# ----------------------------------------------------------------------------
# Tools
# ----------------------------------------------------------------------------

[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold ORFS"
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/sky130A" ] || fail "PDK_ROOT does not hold sky130A"
for tool in make yosys openroad; do
    command -v "$tool" > /dev/null || fail "$tool not found"
done

# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------

# Every run starts afresh, so that a changed RTL or setting is never skipped.
mkdir -p "$work"
work=$(cd "$work" && pwd)
rm -rf "$work"/{logs,objects,reports,results} "$work"/flow.log "$work"/timing.rpt

orfs=(make -C "$FLOW_HOME" --no-print-directory DESIGN_CONFIG="$here/config.mk"
      WORK_HOME="$work" FLOW_VARIANT=base NUM_CORES="$cores")
export TMPDIR=${TMPDIR:-/tmp}

"${orfs[@]}" finish > "$work/flow.log" 2>&1 || {
    tail -30 "$work/flow.log"
    fail "the stock flow failed, see $work/flow.log"
}

# ----------------------------------------------------------------------------
# Final timing
# ----------------------------------------------------------------------------

# One corner a session, with the SDC as written, on the extracted final layout.
results=$work/results/sky130hd/trim_register/base
for corner in slow fast; do
    name=${corner^^}_LIB_FILES
    liberty=$("${orfs[@]}" "print-$name" | sed -n "s/^$name: *//p")
    [ -n "$liberty" ] || fail "no $name in the flow's settings"
    RESULTS_DIR=$results TIMING_CORNER=$corner TIMING_LIBERTY=$liberty \
    TRIM_REGISTER_SDC=$here/trim_register.sdc \
        openroad -no_init -exit -threads "$cores" "$here/final_timing.tcl" \
        > "$work/timing_$corner.log" 2>&1 || {
        tail -20 "$work/timing_$corner.log"
        fail "final timing at $corner failed"
    }
done
cat "$work"/timing_slow.log "$work"/timing_fast.log > "$work/timing.rpt"

echo "flow: done in $work"
