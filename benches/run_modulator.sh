#!/usr/bin/env bash
# Runs the modulator bench (benches/modulator.py) at one corner through signoff, shows its progress on
# the way (the deck's progress lines in the run folder), then prints the bitstream, the
# spectrum summary and signoff's lines on the figures. Used by `make typ` (CORNER=tt) and `make corners`.
# Environment: CORNER, CYCLES, BIN. Exits non-zero when the simulation gave no bitstream.
set -uo pipefail
config=${1:?config}
corner=${CORNER:-tt}
export CYCLES=${CYCLES:-256} BIN=${BIN:-65}
dir=build/signoff/kagres.sim.modulator/spec/modulator/$corner
echo "modulator at $corner: $CYCLES periods after VALID, tone on bin $BIN"
rm -f "$dir/summary.txt"
out=$(mktemp)
signoff sim "$config" modulator --corner "$corner" >"$out" 2>&1 &
pid=$!
shown=0
while kill -0 $pid 2>/dev/null; do
    sleep 10
    n=$(grep -c '^modulator: .* simulated' "$dir/modulator.cir.log" 2>/dev/null || true)
    if [ "${n:-0}" -gt "$shown" ]; then
        grep '^modulator: .* simulated' "$dir/modulator.cir.log" | tail -n +$((shown + 1))
        shown=$n
    fi
done
wait $pid
cat "$out"; rm -f "$out"
[ -s "$dir/summary.txt" ] || { echo "modulator: no bitstream; see $dir"; exit 1; }
cat "$dir/summary.txt"
