#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# run.sh  Controller through the stock OpenROAD flow
# ---------------------------------------------------------------------------
set -euo pipefail
cd "$(dirname "$0")/.."

root=$(pwd)
flow_home="${FLOW_HOME:-/opt/orfs/flow}"
pdk_root="${PDK_ROOT:-/opt/pdk}"
work="${1:-${SIGNOFF_DIR:-build}/flow}"
work=$(realpath -m "$work")
results="$work/results/sky130hd/ctrl/base"

flow=(make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work"
      PDK_ROOT="$pdk_root" NUM_CORES=2)

# A make that calls this script hands down its -j and -k, under which the
# flow's own makefile misses its stage dependencies.
unset MAKEFLAGS MFLAGS MAKELEVEL MAKEOVERRIDES

rm -rf "$work"
mkdir -p "$work"

# place and route, two threads
if ! "${flow[@]}" finish > "$work/flow.log" 2>&1; then
    tail -30 "$work/flow.log" >&2
    echo "flow: the OpenROAD flow stopped, see $work/flow.log" >&2
    exit 1
fi

# timing after routing, one corner a session, on the views that the flow repaired
for corner in slow fast; do
    variable="${corner^^}_LIB_FILES"
    liberty=$("${flow[@]}" -s "print-$variable" | sed -n "s/^$variable: *//p")
    if [ -z "$liberty" ] || [ ! -f "$liberty" ]; then
        echo "flow: no $corner view in flow/config.mk" >&2
        exit 1
    fi
    RESULTS="$results" LIBERTY="$liberty" SDC="$root/flow/constraint.sdc" \
        OUT="$work/timing_$corner.txt" \
        openroad -no_init -exit flow/timing.tcl > "$work/timing_$corner.log" 2>&1 || {
            tail -30 "$work/timing_$corner.log" >&2
            echo "flow: timing at $corner stopped" >&2
            exit 1
        }
done

python3 flow/figures.py "$work"
