# Lumora: build the cells' views into build/, test them, sign them off.
# The kit is found through PDK_ROOT, and the kit platform's power grid through FLOW_HOME.

PDK_ROOT ?= /opt/pdk
FLOW_HOME ?= /opt/orfs/flow
export PDK_ROOT FLOW_HOME

VENV := build/venv
PYTHON := $(VENV)/bin/python
CELLS := LUSHRCC_X1 LUISOLO_X1 LUHDR_X4 LURDFF_X1
CORNERS := tt ss

.PHONY: all views liberty verilog test unit signoff lock clean update-views

all: views

$(VENV)/ready: requirements.txt
	/usr/bin/python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# Layouts and LEF of every drawn cell
views: $(VENV)/ready
	$(PYTHON) -m lumora.library $(CELLS) --out build

# Liberty of every corner from the characterisation in build/char, and the Verilog models
liberty: $(VENV)/ready
	$(PYTHON) -m lumora.liberty --char build/char --lef build/lef --out build/lib $(CORNERS)

verilog: liberty
	$(PYTHON) -m lumora.verilog --lib build/lib/lumora_tt_1p20V_25C.lib --out build/verilog

# Unit tests, rule-pair DRC included, then the whole sign-off on a fresh build
test: views unit signoff

unit: $(VENV)/ready
	$(PYTHON) -m pytest -q tests

signoff: views
	signoff run signoff/lumora.toml

lock:
	signoff lock

clean:
	rm -rf build/gds build/lef build/lib build/verilog build/signoff

# Refresh the committed LEF views from a build; sign-off compares the two
update-views: views
	mkdir -p views/lef
	cp build/lef/*.lef views/lef/
