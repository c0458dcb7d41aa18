# kagres: leaf cells from xschem/ to build/, SPICE levels in spice/, benches run through signoff

SHELL      := /bin/bash
XSCHEMRC   ?= $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES     := ota tgate topsw comparator dac bias clkgen
CONFIG     := signoff/kagres.toml
CONFIGS    := $(wildcard signoff/*.toml)
CONFIGS    := $(filter-out %.limits.toml,$(CONFIGS))
CORNERS    := tt ss ss_hot ff
CYCLES     ?= 256
BIN        ?= $(if $(filter 256,$(CYCLES)),65,$(if $(filter 1024,$(CYCLES)),259,0))
SAMPLES    ?= 10
VENV       := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all venv netlist rtl typ corners mismatch crossings crossings-modulator crossings-ota core extracted pex sndr sndr-sweep wake model-test test clean
all: venv netlist rtl extracted

# The Python packages the project imports (numpy for the modulator bench; scipy, matplotlib, pytest
# for the model), in a venv of the project's own.
venv: $(VENV)/.done
$(VENV)/.done:
	/usr/bin/python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q --disable-pip-version-check numpy scipy matplotlib pytest
	@touch $@

netlist: $(LEAVES:%=build/%.spice)

# xschem writes a .subckt named after the file, ports in the order of the pin symbols.
build/%.spice: xschem/%.sch
	@mkdir -p build $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o build -N $*.spice $< >build/$*.xschem.log 2>&1
	@test -s $@ || { cat build/$*.xschem.log; echo "netlisting $< failed"; exit 1; }
	@! grep -q '^\*\*.subckt' $@ || { echo "$@: xschem wrote no .subckt"; exit 1; }
# xschem writes no parameters on the top .subckt line: a cell with parameters (tgate, topsw: width w)
# keeps their defaults in its schematic's template, and they go onto that line here.
	@p=$$(sed -n 's/^K {.*template="\([^"]*\)".*}$$/\1/p' $<); \
	if [ -n "$$p" ]; then sed -i "s/^\.subckt $* .*/& $$p/" $@; grep -q "^\.subckt $* .* $$p$$" $@ || \
	{ echo "$@: parameters $$p not written"; exit 1; }; fi

# The wake-up sequencer, compiled for the transistor benches' d_cosim (Icarus).
rtl: build/sequencer.vvp
build/sequencer.vvp: rtl/sequencer.sv
	@mkdir -p build
	iverilog -g2012 -Wall -o $@ $<

# The whole modulator, every block as transistors, for CYCLES periods after VALID (256; CYCLES=1024
# takes bin 259) with a -6 dBFS tone on bin BIN (coherent). Prints progress, then the bitstream and
# the figures.
typ: venv netlist rtl extracted
	@CORNER=tt CYCLES=$(CYCLES) BIN=$(BIN) benches/run_modulator.sh $(CONFIG)

corners: venv netlist rtl extracted
	@for c in $(CORNERS); do CORNER=$$c CYCLES=$(CYCLES) BIN=$(BIN) benches/run_modulator.sh $(CONFIG) || exit 1; done

# Block benches over fixed-seed mismatch samples at typical: the figures the model takes (comparator
# offset, capacitor ratios, OTA input offset and CMFB common-mode error) and the OTA's supply
# rejection. Each sample's figures are in the run's folder; signoff prints the range and sigma of each.
mismatch: venv netlist rtl
	signoff sim $(CONFIG) comparator caps ota_offset --corner tt --samples $(SAMPLES) -j 2 --out build/signoff/mismatch.blocks
	signoff sim $(CONFIG) ota_psrr --corner tt --samples $(SAMPLES) -j 2 --out build/signoff/mismatch.ota

# Each block's shortest bench once at the crossings that the specification's ranges allow
# (architecture section 6; corners in signoff/crossings/kagres.toml), outside CI.
XCORNERS   := ss_cold_hv,ff_hot_lv,ff_cold,ff_rc_high,ss_hot_rc_low
XBENCHES   := switches bias comparator clkgen dac ota_loop settle
# The whole macro too, for res_release (each cell's RESD falling inside p1, design review Y4): the
# modulator bench, 256 periods after VALID, about 10 minutes a corner on one core; alone by
# `make crossings-modulator`.
XMODULATOR := CYCLES=256 BIN=65 signoff sim signoff/crossings/kagres.toml modulator --corner $(XCORNERS) -j 2 \
    --out build/signoff/crossings.modulator
crossings: venv netlist rtl extracted
	signoff sim signoff/crossings/kagres.toml $(XBENCHES) --corner $(XCORNERS) -j 4 --out build/signoff/crossings
	$(XMODULATOR)
crossings-modulator: venv netlist rtl extracted
	$(XMODULATOR)
# The OTA's gain and swing at the crossings of passives against transistors, where the bias block's
# resistor-set margins are least and most (row ota_gain_rc_cross in signoff/crossings/kagres.toml);
# ota_loop about 6.3 CPU-minutes a corner (its three vods: 379 s at ss_hot_rc_low), ota_swing more.
crossings-ota: venv netlist
	signoff sim signoff/crossings/kagres.toml ota_loop ota_swing --corner ss_hot_rc_low,ff_rc_high -j 4 \
	    --out build/signoff/crossings.ota

# The drawn first resonator: layout/resonator1.tcl in batch Magic with the kit's generators, into
# build/layout/ (.mag and .gds); its LVS schematic is the SPICE levels without the estimated wire
# loads (capacitors named CW...), which the drawn core replaces.
MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LVS_LEVELS := build/ota.spice build/tgate.spice build/topsw.spice spice/delay_a.spice spice/delay_b.spice spice/resonator1.spice

core: build/layout/resonator1.gds build/lvs/resonator1.spice
build/layout/resonator1.gds: layout/resonator1.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/resonator1.tcl >build/layout/magic.log 2>&1 \
	    || { tail -20 build/layout/magic.log; exit 1; }
	@test -s $@ || { tail -20 build/layout/magic.log; echo "Magic wrote no $@"; exit 1; }
build/lvs/resonator1.spice: $(LVS_LEVELS)
	@mkdir -p build/lvs
	cat $^ | grep -v -i '^CW' >$@

# The drawn core as the benches simulate it: signoff's extraction of the layout (Magic, parasitics "c"),
# its parallel fingers written as one instance with every capacitor kept (layout/merge_fingers.py), the
# `extracted` netlist of resonator1 in both configurations; `-D merged=` asks signoff for Magic's own.
EXTRACTED  := build/extracted/resonator1.merged.spice
extracted: $(EXTRACTED)
$(EXTRACTED): build/layout/resonator1.gds build/lvs/resonator1.spice layout/merge_fingers.py
	signoff extract -D merged= signoff/resonator1.toml resonator1
	python3 layout/merge_fingers.py build/extracted/resonator1.spice $@

# The layout picture of the datasheet.
docs/resonator1.png: build/layout/resonator1.gds layout/plot_layout.py
	klayout -zz -r layout/plot_layout.py -rd gds=$< -rd png=$@

# DRC, LVS, extraction and the extracted settle bench of the drawn core through signoff.
pex: netlist rtl extracted
	signoff run signoff/resonator1.toml

# The modulator's SNDR at one corner (CORNER=tt by default), without mismatch (sample 0): the sndr
# bench characterises the corner's blocks through signoff (params.json in its run folder), then the
# model runs on them and prints the spectrum summary and SNDR, with the spectrum as a PNG in build/.
# sndr-sweep: the same parameters, SNDR against level from -80 dBFS to overload, with its PNG.
CORNER     ?= tt
SNDR_DIR    = build/signoff/sndr.$(CORNER)
SNDR_JSON   = $(SNDR_DIR)/spec/sndr/$(CORNER)/params.json
sndr: venv netlist extracted
	signoff sim $(CONFIG) sndr --corner $(CORNER) --samples 0 --out $(SNDR_DIR)
	@test -s $(SNDR_JSON) || { echo "make sndr: no parameters; see $(SNDR_DIR)/spec/sndr/$(CORNER)/command.log"; exit 1; }
	python -m model --params $(SNDR_JSON) --png build/sndr_$(CORNER).png
	@echo "spectrum: build/sndr_$(CORNER).png"

sndr-sweep: venv netlist extracted
	signoff sim $(CONFIG) sndr --corner $(CORNER) --samples 0 --out $(SNDR_DIR)
	@test -s $(SNDR_JSON) || { echo "make sndr-sweep: no parameters; see $(SNDR_DIR)/spec/sndr/$(CORNER)/command.log"; exit 1; }
	python -m model --params $(SNDR_JSON) --sweep --sweep-png build/sndr_sweep_$(CORNER).png
	@echo "SNDR against level: build/sndr_sweep_$(CORNER).png"

# The behavioural model's pytest (model/tests): the ideal loop with the polarity table, the SNDR
# measurement, parameter files and records, replay and agreement.
model-test: venv
	python -m pytest -q model/tests

# The wake-up sequencer's logic: its Icarus bench against the reference model and reset test
# (tests/sequencer/), then the kit's stock OpenROAD flow on it (flow/; build/flow), both through
# signoff, which judges their figures (sequencer_bench, sequencer_reset, flow_*).
wake: rtl
	signoff sim $(CONFIG) sequencer flow --corner tt --out build/signoff/wake

# The test command that .ci/run calls: every configuration in signoff/, whole, then the pending list,
# then the model's pytest (a failure there fails the target too).
# The drawn core's configuration (four extracted settle runs) runs on TEST_J cores beside the macro's,
# whose last quarter holds only the four modulator runs; its log is printed when both have ended.
TEST_J     ?= 3
test: venv netlist rtl extracted
	@rc=0; pids=; side="$(filter-out $(CONFIG),$(CONFIGS))"; \
	for c in $$side; do signoff run $$c -j $(TEST_J) >build/$$(basename $$c .toml).signoff.log 2>&1 & pids="$$pids $$!"; done; \
	signoff run $(CONFIG) || rc=1; \
	for p in $$pids; do wait $$p || rc=1; done; \
	for c in $$side; do echo "---- signoff run $$c ----"; cat build/$$(basename $$c .toml).signoff.log; done; \
	echo "---- signoff/pending (unmet figures and parts not built yet) ----"; cat signoff/pending; \
	echo "---- model pytest ----"; python -m pytest -q model/tests || rc=1; \
	exit $$rc

clean:
	rm -rf build
