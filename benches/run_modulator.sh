#!/usr/bin/env bash
# Runs the modulator bench (benches/modulator.py) at one corner through signoff, shows its progress
# from the run's log on the way, then prints the bitstream, the spectrum summary and the figures.
# Used by `make typ` (CORNER=tt) and `make corners`. Environment: CORNER, CYCLES, BIN.
set -euo pipefail
config=${1:?config}
corner=${CORNER:-tt}
export CYCLES=${CYCLES:-1024} BIN=${BIN:-259}
dir=build/signoff/kagres.sim.modulator/spec/modulator/$corner
echo "modulator at $corner: $CYCLES periods after VALID, tone on bin $BIN"
out=$(mktemp)
signoff sim "$config" modulator --corner "$corner" >"$out" 2>&1 &
pid=$!
shown=0
while kill -0 $pid 2>/dev/null; do
    sleep 5
    if [ -f "$dir/command.log" ]; then
        n=$(grep -c '^modulator:' "$dir/command.log" || true)
        if [ "$n" -gt "$shown" ]; then
            grep '^modulator:' "$dir/command.log" | tail -n +$((shown + 1))
            shown=$n
        fi
    fi
done
rc=0; wait $pid || rc=$?
[ -f "$dir/summary.txt" ] && cat "$dir/summary.txt"
cat "$out"; rm -f "$out"
exit $rc
