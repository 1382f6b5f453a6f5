XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)
LEAVES := $(CELLS:%=build/leaves/%.spice)
DRAWN := $(basename $(notdir $(wildcard layout/*.tcl)))
LAYOUTS := $(DRAWN:%=build/layout/%.gds)
MERGED := $(DRAWN:%=build/merged/%.spice)
PLOTS := $(DRAWN:%=doc/%_layout.png)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= typ_1p20V_27C
LOCKED_CORNERS := typ_1p20V_27C slow_1p08V_m40C slow_1p08V_125C fast_1p32V_125C
CROSSINGS := slow_1p08V_m40C_bcs slow_1p08V_125C_bcs fast_1p08V_125C fast_1p32V_m40C fast_1p32V_125C_wcs
CROSSING_BENCHES := block_bootstrap block_bottomplate block_clkgen block_bias block_trimdac loop cmloop function

.PHONY: all netlists leaves layout merged plots datasheet-plots datasheet-table typical unit logic flow kit-rules signoff test trim-corners crossings clean

all: netlists leaves layout merged

netlists: $(NETLISTS)

leaves: $(LEAVES)

layout: $(LAYOUTS)

# the op-amp's differential nets must carry equal extracted capacitance on both halves
merged: $(MERGED)
	python3 -m bedsha.pair_caps build/merged/bedsha_opamp.spice

# xschem can exit 0 without writing a netlist where HOME has no .xschem folder
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(@D) $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

# each leaf as a real subcircuit, for decks whose configuration does not list it
build/leaves/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o $(@D) $<
	@grep -q '^\.subckt $*' $@ || { echo "xschem wrote no subcircuit for $<"; exit 1; }

build/layout/%.gds: layout/%.tcl layout/finish_gds.py
	@mkdir -p $(@D)
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< </dev/null
	@test -s $@ || { echo "magic wrote no GDS for $<"; exit 1; }
	python3 layout/finish_gds.py $@

# Magic's extraction of a drawn leaf, each multi-finger device put back as one device as in its schematic: the
# netlist that the macro's benches and the trim DAC's configuration simulate
build/merged/%.spice: build/layout/%.gds build/xschem/%.spice signoff/extract/leaves.toml bedsha/merge_fingers.py
	signoff extract signoff/extract/leaves.toml $*
	python3 -m bedsha.merge_fingers build/extracted/$*.spice $@

# generated: the datasheet's layout plots, committed with this rule and layout/plot_layout.py
plots: $(PLOTS)

doc/%_layout.png: build/layout/%.gds layout/plot_layout.py
	python3 layout/plot_layout.py $< $@ 900

# generated: the datasheet's curves from one whole signoff run of signoff/bedsha.toml, named under each plot
RUN_FOLDER ?= build/signoff/bedsha
RUN_NAME ?= $(RUN_FOLDER)
datasheet-plots:
	python3 doc/plot_datasheet.py $(RUN_FOLDER) doc --run "$(RUN_NAME)"

# generated: the datasheet's table of results from the same run, every configuration
datasheet-table:
	python3 doc/results_table.py $(dir $(RUN_FOLDER)) doc/results.rst --run "$(RUN_NAME)" --readme README.md

typical: netlists leaves merged
	signoff sim signoff/bedsha.toml function --corner $(CORNER)

unit:
	python3 -m pytest -q tests

# the trim register: its testbenches in Icarus, and the stock OpenROAD flow in build/flow
logic:
	python3 -m bedsha.logic

flow:
	python3 -m bedsha.flow

kit-rules: layout
	python3 -m bedsha.kit_rules $(LAYOUTS)

# the configurations run side by side and share the cores; each one's output is printed when it ends
signoff: netlists leaves layout merged
	@$(MAKE) --no-print-directory -k -j $(words $(CONFIGS)) --output-sync=target $(CONFIGS:signoff/%.toml=signoff-%)

signoff-%:
	signoff run signoff/$*.toml

test: unit kit-rules signoff

# first line of a record: the target, the date and the commit it ran on
record_head = echo "make $(1), $$(date -u +%Y-%m-%d), commit $$(git rev-parse --short HEAD)$$(git diff --quiet || echo ' with changes')"

# outside CI: the production trim on the nominal part at every locked corner, the corners side by side
trim-corners: netlists leaves layout merged
	@mkdir -p build/records
	for corner in $(LOCKED_CORNERS); do \
	  signoff sim signoff/bedsha.toml trim --corner $$corner --samples 0 --out build/signoff/trim-$$corner > build/records/trim-$$corner.txt 2>&1 & \
	done; wait
	{ $(call record_head,trim-corners); \
	  for corner in $(LOCKED_CORNERS); do grep -v '^Not a sign-off' build/records/trim-$$corner.txt; done; } > build/records/trim_corners.txt
	cp build/records/trim_corners.txt doc/trim_corners.txt
	cat doc/trim_corners.txt

# outside CI: each block's shortest bench at the crossings of process, supply, temperature and passives; the record
# keeps every line that signoff printed, misses too
crossings: netlists leaves layout merged
	@mkdir -p build/records
	{ $(call record_head,crossings); \
	  for corner in $(CROSSINGS); do \
	    signoff sim signoff/crossings/bedsha.toml $(CROSSING_BENCHES) --corner $$corner 2>&1 | grep -v '^Not a sign-off' || true; \
	  done; } > build/records/crossings.txt
	cp build/records/crossings.txt doc/crossings.txt
	cat doc/crossings.txt

clean:
	rm -rf build
