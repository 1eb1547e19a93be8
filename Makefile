PDK_ROOT ?= /opt/pdk
export PDK_ROOT
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

LEAVES := row_driver pixel column_source first_stage second_stage bias_generator
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
RTL := rtl/counter.sv rtl/sequencer.sv rtl/column_logic.sv rtl/column_logic_cosim.sv
CONFIGS := $(wildcard signoff/*.toml)

.PHONY: all netlists logic layout layout-png convert test pytest clean

all: netlists logic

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

# COMPARATOR LAYOUT
# Magic draws the comparator from the kit's generators; the GDS stays under build/.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

layout: build/layout/comparator.gds

build/layout/comparator.gds: layout/comparator.tcl
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/comparator.log 2>&1 \
	  || { tail -20 build/layout/comparator.log; exit 1; }
	@test -s $@ || { echo "Magic wrote no $@"; tail -20 build/layout/comparator.log; exit 1; }
	@grep area_um2 build/layout/comparator.log

layout-png: build/layout/comparator.gds
	$(PYTHON_EXE) layout/comparator_png.py $< doc/comparator.png

# MAIN JOB
convert: all layout
	signoff sim signoff/column.toml conversion --corner tt

# TESTS
# Every configuration is run even when an earlier step fails, and the open items are printed last.
test: all layout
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

clean:
	rm -rf build
