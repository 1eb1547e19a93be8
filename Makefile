PDK_ROOT ?= /opt/pdk
export PDK_ROOT
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

LEAVES := row_driver pixel column_source first_stage second_stage bias_generator
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
RTL := rtl/counter.sv rtl/sequencer.sv rtl/column_logic.sv rtl/column_logic_cosim.sv
CONFIGS := $(wildcard signoff/*.toml)

.PHONY: all netlists logic layout layout-png convert test pytest clean crossings fullscale flow datasheet

# Every view that the benches read, the drawn blocks, their LEF and the tile too.
all: netlists logic layout

# LEAF NETLISTS
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/xschem --netlist_filename $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "xschem gave no subcircuit for $*"; rm -f $@; exit 1; }

# LOGIC FOR D_COSIM
# The bench build ends the signal count at 576 codes (288 cycles) to keep transients short.
logic: build/logic/column_logic.vvp build/logic/column_logic_bench.vvp

build/logic/column_logic.vvp: $(RTL)
	@mkdir -p build/logic
	iverilog -g2012 -s column_logic_cosim -o $@ $(RTL)

build/logic/column_logic_bench.vvp: $(RTL)
	@mkdir -p build/logic
	iverilog -g2012 -s column_logic_cosim -Pcolumn_logic_cosim.SIGNAL_CYCLES=288 -o $@ $(RTL)

# LAYOUT
# Magic draws each block from the kit's generators; the GDS and LEF stay under build/.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3
LAYOUTS := comparator column_source column_tile

layout: $(LAYOUTS:%=build/layout/%.gds) build/layout/comparator.lef build/layout/column_source.lef

build/layout/%.gds: layout/%.tcl layout/common/wires.tcl
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/$*.log 2>&1 \
	  || { tail -20 build/layout/$*.log; exit 1; }
	@test -s $@ || { echo "Magic wrote no $@"; tail -20 build/layout/$*.log; exit 1; }
	@grep area_um2 build/layout/$*.log

# Each block's script writes its LEF beside the GDS, and the tile reads both blocks' GDS.
build/layout/comparator.lef build/layout/column_source.lef: build/layout/%.lef: build/layout/%.gds
	@test -s $@ || { echo "Magic wrote no $@"; exit 1; }

build/layout/column_tile.gds: build/layout/comparator.gds build/layout/column_source.gds

LAYOUT_PNGS := $(LAYOUTS:%=doc/%.png)

layout-png: $(LAYOUT_PNGS)

$(LAYOUT_PNGS): doc/%.png: build/layout/%.gds layout/layout_png.py
	$(PYTHON_EXE) layout/layout_png.py $< $@

# LOGIC FLOW
# Outside CI, whose flow bench makes the same run in its own folder. The flow's make does not
# see changes to flow/config.mk, so every run starts from an empty folder.
flow:
	rm -rf build/flow
	flow/run.sh build/flow

# MAIN JOB
convert: all
	signoff sim signoff/column.toml conversion --corner tt

# TESTS
# Every configuration is run even when an earlier step fails, and the open items are printed last.
test: all
	@status=0; \
	$(PYTHON) -m pytest -q tests || status=1; \
	for config in $(CONFIGS); do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || status=1; \
	done; \
	echo; echo "Open items (signoff/pending):"; cat signoff/pending; \
	exit $$status

pytest:
	$(PYTHON) -m pytest -q tests

# CROSSINGS AND FULL SCALE
# Outside CI. Each run keeps its printout and exit status in build/crossings/NAME/BENCH.CORNER.log
# and its own signoff folder beside it, so runs of one bench at several corners can go in
# parallel (make -j3). The tables in the document are rewritten after every run has finished,
# and the target then fails if any run gave no figure.
CROSSINGS_CONFIG ?= crossings/column_drawn_crossings.toml
CROSSINGS_BENCHES ?= conversion powerdown noise stability startup
CROSSINGS_CORNERS ?= ff_hot_low ss_hot_low ss_cold_passives_low ff_hot_passives_high
FULLSCALE_CONFIG ?= crossings/column_drawn_crossings.toml
FULLSCALE_CORNERS ?= tt ss_cold ff_hot
CROSSINGS_DOC ?= doc/crossings.rst

crossings_name = $(basename $(notdir $(1)))
CROSSINGS_RUNS := $(foreach bench,$(CROSSINGS_BENCHES),$(foreach corner,$(CROSSINGS_CORNERS),\
  build/crossings/$(call crossings_name,$(CROSSINGS_CONFIG))/$(bench).$(corner).log))
FULLSCALE_RUNS := $(foreach corner,$(FULLSCALE_CORNERS),\
  build/crossings/$(call crossings_name,$(FULLSCALE_CONFIG))/fullscale.$(corner).log)
.PHONY: $(CROSSINGS_RUNS) $(FULLSCALE_RUNS)

crossings: $(CROSSINGS_RUNS)
	$(PYTHON) crossings/tables.py --doc $(CROSSINGS_DOC) \
	  --block $(call crossings_name,$(CROSSINGS_CONFIG)).crossings $(CROSSINGS_RUNS)

fullscale: $(FULLSCALE_RUNS)
	$(PYTHON) crossings/tables.py --doc $(CROSSINGS_DOC) \
	  --block $(call crossings_name,$(FULLSCALE_CONFIG)).fullscale $(FULLSCALE_RUNS)

$(CROSSINGS_RUNS): RUN_CONFIG = $(CROSSINGS_CONFIG)
$(FULLSCALE_RUNS): RUN_CONFIG = $(FULLSCALE_CONFIG)
$(CROSSINGS_RUNS) $(FULLSCALE_RUNS): build/crossings/%.log: all
	@mkdir -p $(@D)
	@set -- $(subst ., ,$(notdir $*)); \
	command="signoff sim -j 1 --out $(basename $@) $(RUN_CONFIG) $$1 --corner $$2"; \
	echo "$$command"; \
	{ echo "command: $$command"; echo "started: $$(date '+%Y-%m-%d %H:%M')"; } > $@.part; \
	$$command >> $@.part 2>&1; \
	status=$$?; \
	{ echo "finished: $$(date '+%Y-%m-%d %H:%M')"; echo "exit: $$status"; } >> $@.part; \
	mv $@.part $@

# DATASHEET
# Plots from the folder of a whole `signoff run` (make test leaves it in build/signoff/column),
# and the schematics of the comparator's two stages. Needs matplotlib, rsvg-convert and
# ImageMagick, which CI does not install.
DATASHEET_RUN ?= build/signoff/column
SCHEMATIC_PNGS := doc/first_stage.png doc/second_stage.png

datasheet: $(SCHEMATIC_PNGS) layout-png
	$(PYTHON) doc/plots.py --run $(DATASHEET_RUN) --power

$(SCHEMATIC_PNGS): doc/%.png: xschem/%.sch
	@mkdir -p build/doc $(HOME)/.xschem
	printf '%s\n' "xschem load $(abspath $<)" "xschem zoom_full" "xschem zoom_out" "xschem print svg $(abspath build/doc/$*.svg)" \
	  "xschem exit closewindow force" > build/doc/$*.tcl
	xschem -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set dark_colorscheme 0' \
	  --script build/doc/$*.tcl > build/doc/$*.log 2>&1
	sed -i 's/Sans-Serif/DejaVu Sans/' build/doc/$*.svg
	rsvg-convert -z 1.6 -b white build/doc/$*.svg -o build/doc/$*.png
	convert build/doc/$*.png -fuzz 3% -trim +repage -bordercolor white -border 16 $@

clean:
	rm -rf build
