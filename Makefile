VENV := .venv
PYTHON := $(VENV)/bin/python
ROW_CELLS := fq_inv_t1 fq_inv_t3
NETLISTS := $(foreach c,$(ROW_CELLS),cells/$(c)/$(c).spice)

GDS := $(ROW_CELLS:%=build/gds/%.gds)
LEF := $(ROW_CELLS:%=build/lef/%.lef)
VERILOG := $(ROW_CELLS:%=build/verilog/%.v)
CDL := build/cdl/flank_quad.cdl

.PHONY: all setup cells views update-views extract swing signoff test clean
all: signoff

setup: $(VENV)/installed

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

cells: setup $(GDS)

views: setup $(LEF) $(VERILOG) $(CDL)

.SECONDEXPANSION:
build/gds/%.gds: cells/$$*/$$*.spice flank_quad/placer.py flank_quad/rules.py flank_quad/netlist.py
	$(PYTHON) -m flank_quad.placer $< $@

build/lef/%.lef: build/gds/%.gds cells/$$*/$$*.spice flank_quad/lef.py
	$(PYTHON) -m flank_quad.lef $< cells/$*/$*.spice $@

build/verilog/%.v: cells/$$*/$$*.spice flank_quad/verilog.py flank_quad/placer.py
	$(PYTHON) -m flank_quad.verilog $< $@

$(CDL): $(NETLISTS) flank_quad/cdl.py
	$(PYTHON) -m flank_quad.cdl $@ $(NETLISTS)

# copy freshly built views over the committed ones
update-views: views
	mkdir -p views/lef views/verilog views/cdl
	cp $(LEF) views/lef/
	cp $(VERILOG) views/verilog/
	cp $(CDL) views/cdl/

extract: cells views
	signoff extract signoff/fq.toml

swing: extract
	$(PYTHON) -m flank_quad.swing --netlist-dir build/extracted --out build/swing/swing.md

signoff: swing
	signoff run signoff/fq.toml

test: setup
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
