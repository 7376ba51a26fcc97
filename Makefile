# Lumora: build the cells' views into build/, test them, sign them off.
# The kit is found through PDK_ROOT, and the kit platform's power grid through FLOW_HOME.

PDK_ROOT ?= /opt/pdk
FLOW_HOME ?= /opt/orfs/flow
export PDK_ROOT FLOW_HOME

VENV := build/venv
PYTHON := $(VENV)/bin/python
CELLS := LUSHRCC_X1 LUISOLO_X1 LUHDR_X4 LURDFF_X1
GATES := LUSHRCC_X1 LUISOLO_X1 LUHDR_X4
KIT := sg13g2_inv_1 sg13g2_and2_1
CORNERS := tt ss

.PHONY: all views extracted characterise liberty verilog energy datasheets block block-netlist block-test block-sim stacked-rows test unit signoff lock clean update-views update-bench

all: views liberty verilog energy datasheets block

$(VENV)/ready: requirements.txt
	/usr/bin/python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# Layouts and LEF of every drawn cell
views: $(VENV)/ready
	$(PYTHON) -m lumora.library $(CELLS) --out build

# Netlists that sign-off simulates, which the characteriser takes too; the kit inverter drives the shifter
extracted: views
	signoff extract signoff/lumora.toml $(CELLS) $(KIT)

characterise: extracted
	$(PYTHON) -m lumora.characterise $(GATES) $(addprefix --corner ,$(CORNERS))
	$(PYTHON) -m lumora.flopchar $(addprefix --corner ,$(CORNERS))

# Liberty of every corner from the characterisation in build/char, and the Verilog models
liberty: characterise
	$(PYTHON) -m lumora.liberty --char build/char --lef build/lef --out build/lib $(CORNERS)

verilog: liberty
	$(PYTHON) -m lumora.verilog --lib build/lib/lumora_tt_1p20V_25C.lib --out build/verilog

# Energy per transition of each cell beside its nearest kit cell
energy: liberty
	$(PYTHON) -m lumora.energyreport --lib build/lib/lumora_tt_1p20V_25C.lib --out build/reports/energy.rst

# Datasheets from both corners' Liberty, the layouts and the bench figures of the last whole sign-off
BENCH_FIGURES := views/bench/values.csv

datasheets: liberty
	$(PYTHON) -m lumora.datasheet $(CELLS) --lib build/lib --gds build/gds --bench $(BENCH_FIGURES) --out build/doc/cells

# Wake-up block: netlist from the kit's typical Liberty and ours, its timing at ss, and the header count on it
KIT_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
KIT_VERILOG := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
BLOCK := build/block

block: liberty verilog
	$(MAKE) --no-print-directory block-netlist

block-netlist:
	mkdir -p $(BLOCK)
	KIT_LIB=$(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib LUMORA_LIB=build/lib/lumora_tt_1p20V_25C.lib OUT=$(BLOCK) \
	  TMPDIR=/tmp yosys -q -c block/synth.tcl -l $(BLOCK)/synth.log
	KIT_LIB=$(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib LUMORA_LIB=build/lib/lumora_ss_1p08V_125C.lib \
	  NETLIST=$(BLOCK)/wakeup.v sta -no_init -exit block/sta/synth_ss.tcl > $(BLOCK)/synth_ss_timing.txt
	$(PYTHON) -m lumora.headercount --netlist $(BLOCK)/wakeup.json --lib build/lib/lumora_ss_1p08V_125C.lib \
	  --kit-lib $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib --floorplan block/floorplan.toml --out $(BLOCK)/headers.rst

# The netlist's checks, then the testbench on the RTL with supply-aware models of our cells and on the netlist.
# block-netlist and block-sim take the library as built, so that a planted fault rebuilds only the block.
BLOCK_MODELS := build/verilog/*.v $(KIT_VERILOG)/sg13g2_stdcell.v $(KIT_VERILOG)/sg13g2_udp.v

block-test: block
	$(MAKE) --no-print-directory block-sim

block-sim:
	$(PYTHON) -m lumora.blocknet $(BLOCK)/wakeup.json
	iverilog -g2012 -gspecify -DUSE_POWER_PINS -o $(BLOCK)/rtl.vvp block/tb/wakeup_tb.v block/rtl/wakeup.v $(BLOCK_MODELS) \
	  2> $(BLOCK)/rtl_compile.log || { cat $(BLOCK)/rtl_compile.log; exit 1; }
	vvp -n $(BLOCK)/rtl.vvp > $(BLOCK)/rtl_sim.log; status=$$?; cat $(BLOCK)/rtl_sim.log; \
	  [ $$status -eq 0 ] && grep -qx PASS $(BLOCK)/rtl_sim.log
	iverilog -g2012 -gspecify -o $(BLOCK)/netlist.vvp block/tb/wakeup_tb.v $(BLOCK)/wakeup.v $(BLOCK_MODELS) \
	  2> $(BLOCK)/netlist_compile.log || { cat $(BLOCK)/netlist_compile.log; exit 1; }
	vvp -n $(BLOCK)/netlist.vvp > $(BLOCK)/netlist_sim.log; status=$$?; cat $(BLOCK)/netlist_sim.log; \
	  [ $$status -eq 0 ] && grep -qx PASS $(BLOCK)/netlist_sim.log

# Our cells across shared VDD and VSS rails at every site offset, through the kit's DRC; a fault's command
stacked-rows: $(VENV)/ready
	$(PYTHON) -m pytest -q tests/test_stacked_rows.py

# Unit tests, rule-pair DRC included, the block's testbench, then the whole sign-off on a fresh build
test: all unit block-test signoff

unit: $(VENV)/ready
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/lumora.toml

lock:
	signoff lock

clean:
	rm -rf build/gds build/lef build/extracted build/char build/lib build/verilog build/reports build/doc build/bench build/signoff build/block

# Refresh the committed views and the energy report from a build; sign-off compares the views
update-views: all
	mkdir -p views/lef views/lib views/verilog
	cp build/lef/*.lef views/lef/
	cp build/lib/*.lib views/lib/
	cp build/verilog/*.v views/verilog/
	cp build/reports/energy.rst doc/energy.rst
	mkdir -p doc/cells
	cp build/doc/cells/*.rst build/doc/cells/*.png doc/cells/

# Keep the bench figures of the last whole sign-off run for the datasheets, with the commit it ran on
update-bench:
	test -f build/signoff/lumora/spec/values.csv
	mkdir -p views/bench
	{ echo "# signoff run signoff/lumora.toml at commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- . ":(exclude)views/bench" || echo " with changes not yet committed"), spec figures copied by make update-bench"; \
	  cat build/signoff/lumora/spec/values.csv; } > $(BENCH_FIGURES)
