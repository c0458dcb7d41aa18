#!/usr/bin/env bash
# kagres: the wake-up sequencer's Icarus bench (tests/sequencer/tb_sequencer.sv), from the project's
# root. Compiles rtl/sequencer.sv with the bench, runs it with a fixed seed, prints its figures
# (checks, failures, unknown_outputs). Exits non-zero when it fails to compile or run, or prints
# no figures; a run that finds failures exits 0 and prints them (signoff judges the figures).
set -uo pipefail
out=${SIGNOFF_DIR:-build/sequencer}
seed=${SEQ_SEED:-20261222}
mkdir -p "$out"
iverilog -g2012 -Wall -o "$out/tb_sequencer.vvp" rtl/sequencer.sv tests/sequencer/tb_sequencer.sv \
    >"$out/compile.log" 2>&1 || { cat "$out/compile.log"; echo "sequencer bench: compile failed"; exit 1; }
vvp -n "$out/tb_sequencer.vvp" +seed="$seed" >"$out/sim.log" 2>&1
rc=$?
grep -v '\$finish called' "$out/sim.log"
[ $rc -eq 0 ] || { echo "sequencer bench: vvp exited with $rc"; exit 1; }
for f in checks failures unknown_outputs; do
    grep -q "^$f = [0-9]\+$" "$out/sim.log" || { echo "sequencer bench: no $f printed"; exit 1; }
done
