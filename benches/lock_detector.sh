#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

for tool in iverilog vvp; do
    command -v "$tool" > /dev/null || { echo "Error: $tool is not on PATH" >&2; exit 1; }
done

if [ -n "${SIGNOFF_DIR:-}" ]; then
    work="$SIGNOFF_DIR"
else
    work="$(mktemp -d)"
fi
mkdir -p "$work"

# Prints the one figure line of a finished run, or fails
run_bench() {
    local name="$1" figure="$2"
    shift 2
    iverilog -g2012 -Wall -o "$work/$name.vvp" "$@" > "$work/$name.compile.log" 2>&1 || {
        cat "$work/$name.compile.log" >&2
        echo "Error: $name does not compile" >&2
        return 1
    }
    vvp -n "$work/$name.vvp" > "$work/$name.log" 2>&1 || {
        tail -n 20 "$work/$name.log" >&2
        echo "Error: $name stopped with an error" >&2
        return 1
    }
    grep '^FAILED' "$work/$name.log" >&2 || true
    local lines
    lines="$(grep -E "^$figure = [0-9]+\$" "$work/$name.log" || true)"
    if [ "$(printf '%s' "$lines" | grep -c .)" -ne 1 ]; then
        tail -n 20 "$work/$name.log" >&2
        echo "Error: $name did not end with one line '$figure = N'" >&2
        return 1
    fi
    echo "$lines"
}

start=$SECONDS
run_bench lock_detector_tb failures benches/lock_detector_tb.sv rtl/lock_detector.sv model/*.sv
run_bench lock_detector_reset_tb unknown_outputs benches/lock_detector_reset_tb.sv rtl/lock_detector.sv
echo "Icarus benches took $((SECONDS - start)) s, logs in $work" >&2
