# Spine driver study

CONFIG := signoff/spine.toml
LIMITS := signoff/spine.limits.toml
TEMPLATES := spine_inv_unit spine_inv_slice spine_nand2_unit spine_nor2_unit
DRIVERS := spine_inv1 spine_chain2 spine_chain3 spine_chain4 spine_inv_large spine_skew4
GATED := spine_gated_chain4
LOGIC := $(TEMPLATES) $(DRIVERS) $(GATED)
TILES := spine_tile_inv1 spine_tile_chain2 spine_tile_chain3 spine_tile_chain4 spine_tile_skew4
CELLS := $(LOGIC) spine_column64 $(TILES)
KIT := sky130_fd_sc_hd__clkbuf_16 sky130_fd_sc_hd__buf_16 sky130_fd_sc_hd__dlclkp_4
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
SLICES := layout/slice.tcl layout/cell.tcl
SESSIONS := build/sessions.tsv
GATEFEED_BASE := 80f23f3

SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

.PHONY: layout extract fits sizes lib views update study test check report clean gatefeed fresh
.DELETE_ON_ERROR:

layout: $(CELLS:%=build/gds/%.gds)

# Magic exits 0 even when a script fails, so the rule checks for its output
build/gds/%.gds: layout/%.tcl $(SLICES)
	@mkdir -p build/logs
	@echo "layout: $*"
	@rm -f $@
	@$(MAGIC) $< > build/logs/layout.$*.txt 2>&1 < /dev/null
	@grep -q "^writing $*" build/logs/layout.$*.txt && test -s $@ \
		|| { tail -n 20 build/logs/layout.$*.txt; echo "layout: $* was not written"; exit 1; }

# The drivers are drawn from the committed sizes
$(DRIVERS:%=build/gds/%.gds) $(GATED:%=build/gds/%.gds): layout/sizes.tcl

# A tile places the drawn driver and column
$(TILES:%=build/gds/%.gds): build/gds/spine_tile_%.gds: build/gds/spine_%.gds build/gds/spine_column64.gds

extract: build/extracted/.done $(KIT:%=build/kit/%.spice)

build/extracted/.done: $(CELLS:%=build/gds/%.gds) $(CELLS:%=schematic/%.spice) $(CONFIG)
	@echo "extract: $(CELLS) $(KIT)"
	@signoff extract $(CONFIG) $(CELLS) $(KIT)
	@touch $@

# Extract a kit cell with resistance from its .mag view
build/kit/%.spice: layout/kit_rc.tcl
	@mkdir -p build/logs build/kit
	@echo "extract: $* with resistance"
	@rm -f $@
	@KIT_CELL=$* $(MAGIC) $< > build/logs/kit.$*.txt 2>&1 < /dev/null
	@grep -q "^writing $*" build/logs/kit.$*.txt && test -s $@ \
		|| { tail -n 20 build/logs/kit.$*.txt; echo "extract: $* was not written with resistance"; exit 1; }

# Run the fanout and column benches alone and print their figures
fits: extract
	signoff sim $(CONFIG) fanout
	signoff sim $(CONFIG) column
	tclsh study/fits.tcl build/signoff/spine.sim.fanout build/signoff/spine.sim.column

# Size the drivers from the last sign-off run and write their schematics
# (never part of make check, which only compares)
sizes:
	tclsh study/sizing.tcl $(SEARCH) build/signoff/spine layout/sizes.tcl "the sign-off run on commit $$(git describe --always --dirty)"
	tclsh study/schematic.tcl layout/sizes.tcl schematic

# Characterise every cell with logic at every corner
lib: build/lib/.done

build/lib/.done: build/extracted/.done $(wildcard char/*.tcl) benches/bench.tcl $(LIMITS)
	@echo "lib: $(LOGIC)"
	@tclsh char/char.tcl $(LIMITS) build/extracted build/lef build/lib $(LOGIC)
	@touch $@

# Write the Verilog models from the Liberty files
views: build/verilog/.done

build/verilog/.done: build/lib/.done char/verilog.tcl char/reader.tcl
	@tclsh char/verilog.tcl build/lib build/verilog
	@touch $@

# Copy the rebuilt views over the committed ones (never part of make check)
update: lib views
	cp build/lib/spine_*.lib lib/
	cp build/verilog/*.v verilog/
	cp $(CELLS:%=build/lef/%.lef) lef/

# Start a fresh session log
fresh:
	@rm -f $(SESSIONS)

# Run the tcltest suite and give its count as one plain line
test:
	@mkdir -p build/logs
	tclsh tests/all.tcl 2>&1 | tee build/logs/test.txt
	@awk '$$2 == "Total" { print "tests: " $$5 " passed, " $$9 " failed" }' build/logs/test.txt

# Run every check once, then the project's own comparisons and the session report
check: fresh test layout extract lib views
	@mkdir -p build/logs
	@echo "signoff: run $(CONFIG)"
	@start=$$(date +%s); \
	 /usr/bin/time -f "%e %U %S %M" -o build/logs/signoff.time \
		signoff run $(CONFIG) 2>&1 | tee build/logs/signoff.txt; status=$${PIPESTATUS[0]}; \
	 echo "signoff: $$(( $$(date +%s) - start )) s"; exit $$status
	@$(MAKE) --no-print-directory report

report:
	tclsh checks/sizes.tcl build/signoff/spine layout/sizes.tcl
	tclsh checks/cincheck.tcl build/lib/spine_tt.lib build/signoff/spine
	tclsh checks/crosscheck.tcl build/signoff/spine build/extracted
	tclsh checks/charcheck.tcl build/lib/spine_tt.lib build/extracted
	tclsh checks/ringcheck.tcl build/signoff/spine build/extracted
	tclsh checks/fitcheck.tcl build/signoff/spine build/lib/spine_tt.lib
	tclsh checks/pathcheck.tcl build/signoff/spine build/extracted
	tclsh checks/chargecheck.tcl build/signoff/spine build/extracted
	tclsh checks/kitcheck.tcl $(LIMITS) build/extracted build/kit build/kitcheck signoff/pending
	tclsh study/sessions.tcl $(SESSIONS) build/signoff/spine build/logs/signoff.time

study: fresh layout extract lib views
	signoff run $(CONFIG)
	@$(MAKE) --no-print-directory gatefeed
	tclsh checks/kitcheck.tcl $(LIMITS) build/extracted build/kit build/kitcheck signoff/pending
	tclsh study/results.tcl build/signoff/spine build/signoff/gatefeed.sim.gatefeed $(GATEFEED_BASE) doc/results.rst
	python3 study/rstcheck.py doc/results.rst
	tclsh study/fits.tcl build/signoff/spine build/signoff/spine build/study
	tclsh study/plots.tcl build/signoff/spine build/extracted build/study
	tclsh study/sessions.tcl $(SESSIONS)

# Compare the gate feed of the slice at GATEFEED_BASE with the working tree's
gatefeed:
	tclsh study/gatefeed.tcl $(GATEFEED_BASE)

clean:
	rm -rf build
