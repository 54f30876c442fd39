#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
if [ -n "${SIGNOFF_DIR:-}" ]; then
    work=$SIGNOFF_DIR
else
    work=$(mktemp -d)
    trap 'rm -rf "$work"' EXIT
fi

# Prints the one line "FIGURE = N" of a bench's log and fails without it or the bench's last line.
run() {
    local bench=$1 figure=$2
    local log=$work/$bench.log

    iverilog -g2012 -Wall -Wno-timescale -o "$work/$bench.vvp" -s "$bench" \
        "$root/bench/logic/$bench.sv" "$root/rtl/idac_seq.sv"
    if ! timeout 600 vvp -n "$work/$bench.vvp" > "$log"; then
        cat "$log" >&2
        echo "$bench stopped with an error or ran out of time" >&2
        exit 1
    fi
    grep -v "^$figure = " "$log" >&2 || true

    if ! grep -q "^$bench finished after [0-9]* checks$" "$log"; then
        echo "$bench did not run to its end" >&2
        exit 1
    fi
    if [ "$(grep -c "^$figure = [0-9]*$" "$log")" != 1 ]; then
        echo "$bench printed no single $figure" >&2
        exit 1
    fi
    grep "^$figure = " "$log"
}

run idac_seq_tb failures
run idac_seq_reset_tb reset_unknowns
