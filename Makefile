VENV := .venv
PYTHON := $(VENV)/bin/python
DYNAMIC_CELLS := fq_inv_t1 fq_inv_t3 fq_nand3_t2
STATIC_CELLS := fq_ss fq_cs_x1
ROW_CELLS := $(DYNAMIC_CELLS) $(STATIC_CELLS)
CORNERS := tt ss ss_m40
NETLISTS := $(foreach c,$(ROW_CELLS),cells/$(c)/$(c).spice)
WORKERS ?= $(shell getconf _NPROCESSORS_ONLN)

GDS := $(ROW_CELLS:%=build/gds/%.gds)
LEF := $(ROW_CELLS:%=build/lef/%.lef)
VERILOG := $(ROW_CELLS:%=build/verilog/%.v)
CDL := build/cdl/flank_quad.cdl
EXTRACTED := $(ROW_CELLS:%=build/extracted/%.spice)
LIBERTY := $(foreach c,$(CORNERS),build/lib/$(c)/flank_quad_$(c).lib)
TT_LIBERTY := build/lib/tt/flank_quad_tt.lib

.PHONY: all setup tech vectors cells layout-views views update-views extract characterise crosscheck swing phases sizing block blocksim blocksta coupling signoff test clean
all: signoff

setup: $(VENV)/installed

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

cells: setup $(GDS)

# the lclayout technology file is committed; this rewrites it from the kit's rule deck
tech: setup
	$(PYTHON) tech/make_lclayout_tech.py tech/sg13g2_lclayout.py

# the logic vectors of the dynamic gates in signoff/fq.toml are written by flank_quad/vectors.py
vectors: setup
	$(PYTHON) -m flank_quad.vectors

layout-views: setup $(LEF) $(CDL)

views: layout-views $(LIBERTY) $(VERILOG)

.SECONDEXPANSION:
$(DYNAMIC_CELLS:%=build/gds/%.gds): build/gds/%.gds: cells/$$*/$$*.spice cells/$$*/$$*.slots.toml flank_quad/placer.py flank_quad/slots.py flank_quad/rules.py flank_quad/netlist.py
	$(PYTHON) -m flank_quad.placer $< $(word 2,$^) $@

$(STATIC_CELLS:%=build/gds/%.gds): build/gds/%.gds: cells/$$*/$$*.spice cells/$$*/$$*.columns.toml flank_quad/static_placer.py flank_quad/placer.py flank_quad/rules.py flank_quad/netlist.py
	$(PYTHON) -m flank_quad.static_placer $< $(word 2,$^) $@

build/lef/%.lef: build/gds/%.gds cells/$$*/$$*.spice flank_quad/lef.py
	$(PYTHON) -m flank_quad.lef $< cells/$*/$*.spice $@

$(CDL): $(NETLISTS) flank_quad/cdl.py
	$(PYTHON) -m flank_quad.cdl $@ $(NETLISTS)

# signoff extract writes every cell's netlist in one run
$(EXTRACTED) &: $(GDS) $(NETLISTS) signoff/fq.toml
	signoff extract signoff/fq.toml

extract: cells $(EXTRACTED)

# the characteriser runs every corner of signoff/fq.toml on the extracted netlists
$(LIBERTY) &: $(EXTRACTED) $(LEF) signoff/fq.toml flank_quad/characterise.py flank_quad/waves.py \
		flank_quad/logic.py $(foreach c,$(STATIC_CELLS),cells/$(c)/$(c).logic.toml)
	$(PYTHON) -m flank_quad.characterise --config signoff/fq.toml --netlist-dir build/extracted \
		--lef-dir build/lef --out build/lib --work build/char --workers $(WORKERS)

characterise: $(LIBERTY)

# second simulations of the Liberty figures that signoff does not simulate again
crosscheck: $(LIBERTY) $(EXTRACTED)
	$(PYTHON) -m flank_quad.crosscheck --netlist-dir build/extracted --liberty $(TT_LIBERTY) \
		--cold-liberty build/lib/ss_m40/flank_quad_ss_m40.lib \
		--work build/crosscheck --out build/crosscheck/crosscheck.md --workers $(WORKERS)

build/verilog/%.v: cells/$$*/$$*.spice $(TT_LIBERTY) flank_quad/verilog.py flank_quad/liberty.py flank_quad/placer.py \
		flank_quad/logic.py $$(wildcard cells/$$*/$$*.logic.toml)
	$(PYTHON) -m flank_quad.verilog $< $(TT_LIBERTY) $@

# copy freshly built views over the committed ones
update-views: views
	mkdir -p views/lef views/verilog views/cdl $(CORNERS:%=views/lib/%)
	cp $(LEF) views/lef/
	cp $(VERILOG) views/verilog/
	cp $(CDL) views/cdl/
	$(foreach c,$(CORNERS),cp build/lib/$(c)/flank_quad_$(c).lib views/lib/$(c)/;)

# The chain with fq_nand3_t2 runs on fq_ss and fq_cs_x1 at the block clocks that the phases bench writes.
swing: extract
	$(PYTHON) -m flank_quad.swing --netlist-dir build/extracted --out build/swing/swing.md \
		--clocks benches/block_clocks.toml --workers $(WORKERS)

# The signoff deck and the block clocks are committed, and this checks both against fresh ones.
# The start-up case runs on the schematic netlists, since the states it starts from are the same in
# both. Here it starts fq_ss's latch and replica nodes in every combination (32 runs). phases-startup
# adds every state of fq_cs_x1's feedback nodes, 158 runs or about three CPU hours, and stays out of CI.
.PHONY: phases-startup

phases: extract
	$(PYTHON) -m flank_quad.phases --deck benches/phases.spice --check
	$(PYTHON) -m flank_quad.phases --case steady --netlist-dir build/extracted --out build/phases/phases.md \
		--work build/phases/steady --workers $(WORKERS) --clocks benches/block_clocks.toml --check
	$(PYTHON) -m flank_quad.phases --case startup --startup-cells fq_ss --netlist-dir cells \
		--out build/phases/startup.md --work build/phases/startup --workers $(WORKERS)

phases-startup: setup
	$(PYTHON) -m flank_quad.phases --case startup --netlist-dir cells --out build/phases/startup_all.md \
		--work build/phases/startup_all --workers $(WORKERS)

SHORT_SLOTS ?= benches/short_slots.toml

# The joint sizing sweep takes about an hour on six workers, so it stays out of signoff and CI. It
# writes the committed short slots that the swing and hold benches read.
sizing: extract
	$(PYTHON) -m flank_quad.sizing --extracted build/extracted --out build/sizing/sizing.md --work build/sizing/runs \
		--workers $(WORKERS) --slots $(SHORT_SLOTS)

# The hold bench is written from the cell netlists and the short slots of the sizing sweep. The hand
# check compares the fq_inv_t1 figure of a run at ss and 125 C with C x dV / I(V).
.PHONY: hold hold-check

hold: setup
	$(PYTHON) -m flank_quad.hold --short-slots $(SHORT_SLOTS)

hold-check: extract
	signoff sim signoff/fq.toml hold --corner ss --at temp=125
	$(PYTHON) -m flank_quad.hold --hand-check

# routed block
FLOW_HOME ?= /opt/orfs/flow
BLOCK_RESULTS := build/block/results/ihp-sg13g2/fq_block/base

# The flow starts from an empty work folder each time, since it does not see every change of the
# cells' views. yosys-abc can hang under a long TMPDIR, so TMPDIR is /tmp.
block: cells
	rm -rf build/block
	mkdir -p build/block
	TMPDIR=/tmp $(MAKE) -f $(FLOW_HOME)/Makefile FLOW_HOME=$(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/block/config.mk \
		WORK_HOME=$(CURDIR)/build/block NUM_CORES=$(WORKERS) > build/block/flow.txt 2>&1 \
		|| { tail -n 40 build/block/flow.txt; exit 1; }
	tail -n 25 build/block/flow.txt

blocksim: setup
	$(PYTHON) -m flank_quad.blocksim --netlist block/rtl/fq_block.v --out build/blocksim/rtl
	$(PYTHON) -m flank_quad.blocksim --netlist $(BLOCK_RESULTS)/6_final.v --out build/blocksim/routed

blocksta: setup
	$(PYTHON) -m flank_quad.blocksta --results $(BLOCK_RESULTS) --out build/blocksta

coupling: setup
	$(PYTHON) -m flank_quad.coupling --spef $(BLOCK_RESULTS)/6_final.spef --netlist $(BLOCK_RESULTS)/6_final.v \
		--out build/coupling/coupling.md

signoff: swing phases views crosscheck block blocksim blocksta coupling
	signoff run signoff/fq.toml

test: setup
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
