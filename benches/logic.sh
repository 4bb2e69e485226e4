#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# logic.sh  Controller testbench and reset test in Icarus
# ---------------------------------------------------------------------------
set -euo pipefail
cd "$(dirname "$0")/.."

work="${SIGNOFF_DIR:-build/logic}"
mkdir -p "$work"

rtl=(rtl/clock_gate.sv rtl/ctrl.sv)
total=0

for bench in ctrl_tb ctrl_reset_tb; do
    rm -f "$work/$bench.vvp" "$work/$bench.log"

    # compile and run
    iverilog -g2012 -Wall -Wno-timescale -o "$work/$bench.vvp" "benches/$bench.sv" "${rtl[@]}"
    if ! vvp -n "$work/$bench.vvp" > "$work/$bench.log" 2>&1; then
        tail -20 "$work/$bench.log" >&2
        echo "logic: $bench stopped with an error" >&2
        exit 1
    fi

    # summary line, exactly one
    summary=$(grep -E "^$bench failures [0-9]+$" "$work/$bench.log" || true)
    if [ "$(printf '%s' "$summary" | grep -c .)" -ne 1 ]; then
        tail -20 "$work/$bench.log" >&2
        echo "logic: $bench printed no single summary line" >&2
        exit 1
    fi

    count=${summary##* }
    grep -E "^$bench: " "$work/$bench.log" | head -25 || true
    total=$((total + count))
done

echo "failures = $total"
