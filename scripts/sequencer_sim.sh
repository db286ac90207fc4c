#!/usr/bin/env bash
# ============================================================================
# sequencer_sim.sh              Icarus benches of the sequencer in the model
# ============================================================================
# Prints the figures of both benches, with failures and reset_unknowns summed.
# It exits non-zero when a bench does not compile, does not run to its end or
# prints no such figure, and never for the figures themselves, which the
# caller judges. SEQUENCER_RTL replaces rtl/sequencer.sv.

set -uo pipefail
cd "$(dirname "$0")/.."

out="${SIGNOFF_DIR:-build/sequencer_sim}"
rtl="${SEQUENCER_RTL:-rtl/sequencer.sv}"
mkdir -p "$out" || exit 1

failures=0
unknowns=0

for bench in sequencer_tb sequencer_reset_tb; do
    log="$out/$bench.log"

    if ! iverilog -g2012 -o "$out/$bench.vvp" "tests/$bench.sv" \
            model/whalepump_model.sv "$rtl" > "$out/$bench.compile.log" 2>&1; then
        cat "$out/$bench.compile.log" >&2
        echo "$bench: compilation failed" >&2
        exit 1
    fi

    if ! vvp -n "$out/$bench.vvp" > "$log" 2>&1; then
        tail -n 20 "$log" >&2
        echo "$bench: run failed" >&2
        exit 1
    fi

    # first failures, for the reader
    grep -E '^(FAIL|UNKNOWN) ' "$log" | head -n 10 >&2

    bench_failures=$(sed -nE 's/^failures = ([0-9]+)$/\1/p' "$log" | tail -n 1)
    bench_unknowns=$(sed -nE 's/^reset_unknowns = ([0-9]+)$/\1/p' "$log" | tail -n 1)
    if [[ -z "$bench_failures" || -z "$bench_unknowns" ]]; then
        tail -n 20 "$log" >&2
        echo "$bench: failures or reset_unknowns missing from $log" >&2
        exit 1
    fi

    grep -E '^[a-z_]+ = ' "$log" | grep -vE '^(failures|reset_unknowns) = '
    failures=$((failures + bench_failures))
    unknowns=$((unknowns + bench_unknowns))
done

echo "failures = $failures"
echo "reset_unknowns = $unknowns"
