PYTHON ?= python3
CONFIG = signoff/warden.toml

.PHONY: all install gds lef views spacing extract lib verilog kitref kitref-typ block block-timing signoff signoff-kitref test clean probes sizing hardening sizing-study

JOBS ?= $(shell nproc)
CELLS = INV_X1 TIEHI TIELO TAP FILL_X1 FILL_X2 FILL_X4 DOM_OR2 SDOM_OR2
CORNERS = typ_1p20V_25C,slow_1p08V_125C,fast_1p32V_m40C
corner_flags = $(foreach corner,$(subst $(comma), ,$(1)),--corner $(corner))
comma = ,
KIT_LEF = $$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef

all: install
	$(MAKE) spacing lib kitref-typ block block-timing signoff signoff-kitref

install:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

gds:
	$(PYTHON) -m warden.layout.build --out build/gds

lef: gds
	$(PYTHON) -m warden.lef --gds build/gds --out build/lef

# committed views: the built LEF and Liberty, and Verilog made from that Liberty
views: lef lib
	cp build/lef/*.lef lef/
	cp build/lib/*.lib build/lib/*.searches lib/
	$(MAKE) verilog
	cp build/verilog/*.v verilog/

spacing: gds
	$(PYTHON) -m warden.spacing --gds build/gds --out build/spacing

extract: lef
	signoff extract $(CONFIG)
	signoff extract signoff/kitref.toml

# Liberty of every cell at the three corners, from the extracted netlists
lib: extract
	$(PYTHON) -m warden.char $(call corner_flags,$(CORNERS)) $(foreach cell,$(CELLS),--lef build/lef/$(cell).lef) \
		--netlists build/extracted --runs build/char --out build/lib --committed lib -j $(JOBS)

# Verilog from the committed Liberty, for the rebuilt check
verilog:
	$(PYTHON) -m warden.char.verilog --typ lib/warden_sg13g2_typ_1p20V_25C.lib \
		--slow lib/warden_sg13g2_slow_1p08V_125C.lib --fast lib/warden_sg13g2_fast_1p32V_m40C.lib \
		--behaviour warden/char/behaviour --out build/verilog

# the characteriser on kit cells, for the reference check of signoff/kitref.toml
kitref: extract
	$(PYTHON) -m warden.char --library kitref --limits signoff/kitref.toml $(call corner_flags,$(CORNERS)) \
		--lef '$(KIT_LEF)' --netlists build/extracted --runs build/char --out build/kitref -j $(JOBS)
	cp build/kitref/*.lib lib/kitref/

kitref-typ: extract
	$(PYTHON) -m warden.char --library kitref --limits signoff/kitref.toml --corner typ_1p20V_25C \
		--lef '$(KIT_LEF)' --netlists build/extracted --runs build/char --out build/kitref -j $(JOBS)

# the central-stage block, placed and routed by the flow with the platform of block/platforms
BLOCK_DESIGN = $(CURDIR)/block/designs/warden_sg13g2/warden_central/config.mk

block: lef
	rm -rf build/block
	mkdir -p build/block
	$(MAKE) -C "$$FLOW_HOME" DESIGN_CONFIG=$(BLOCK_DESIGN) DESIGN_HOME=$(CURDIR)/block/designs \
		PLATFORM_HOME=$(CURDIR)/block/platforms WORK_HOME=$(CURDIR)/build/block NUM_CORES=$(JOBS) \
		> build/block/flow.log 2>&1 || { tail -40 build/block/flow.log; exit 1; }
	tail -25 build/block/flow.log

# the block's own timing at the three corners, on the routed netlist and parasitics of make block
BLOCK_RESULTS = build/block/results/warden_sg13g2/warden_central/base

block-timing:
	$(PYTHON) -m warden.timing --netlist $(BLOCK_RESULTS)/6_final.v --top warden_central \
		--sdc block/designs/warden_sg13g2/warden_central/constraint.sdc --spef $(BLOCK_RESULTS)/6_final.spef \
		$(foreach corner,$(subst $(comma), ,$(CORNERS)),--corner $(corner)=lib/warden_sg13g2_$(corner).lib) \
		--runs build/block_timing --report build/block_timing/report.txt
	cat build/block_timing/report.txt

# the sign-off reads the Liberty that make lib and make kitref-typ built
signoff: lef verilog
	signoff run $(CONFIG)

# verbose, so that the reference check's median error at each corner is printed
signoff-kitref:
	signoff run signoff/kitref.toml -v

HARDENING_BENCHES = dom_or2_charge sdom_or2_charge dom_or2_noise_curve sdom_or2_noise_curve

# critical charge, unity noise gain and noise immunity of the extracted domino cells at every corner
# and temperature, with the report in doc/results
hardening: extract spacing
	mkdir -p build/hardening
	for bench in $(HARDENING_BENCHES); do \
		signoff sim $(CONFIG) $$bench --corner $(CORNERS) --at temp=-40,25,125 > build/hardening/$$bench.txt || exit 1; \
	done
	$(PYTHON) -m warden.hardening.report --spacing build/spacing/report.txt --out doc/results/hardening.rst \
		$(foreach bench,$(HARDENING_BENCHES),build/hardening/$(bench).txt)

test: install
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build

probes:
	$(MAKE) -f benches/probes/probes.mk probes

# the domino benches on the schematics of cells/ at every corner, at -40 C and 125 C
STUDY_BENCHES = domino_delay domino_keeper domino_keeper_check domino_holding domino_parked domino_cost

sizing:
	signoff sim benches/domino/study.toml $(STUDY_BENCHES) --schematic --corner $(CORNERS) \
		--at temp=-40,125 -j 2 --out build/sizing/study

# the sizing study of SDOM_OR2's two-finger stage: each candidate drawn and extracted, its extracted
# devices checked against its CDL, the benches at every corner and temperature, the holding bench on
# the eight-input stand-in, and the report in doc/results
SIZING_CANDIDATES = today mn2 mn4 footers mpo footers_mpo
SIZING_BENCHES = domino_delay domino_keeper domino_holding domino_parked domino_cost cascade clock_pin \
	sdom_or2_charge sdom_or2_noise
SIZING_SIM = signoff sim benches/sizing/candidates.toml --corner $(CORNERS) --at temp=-40,25,125 -j $(JOBS)

sizing-study:
	for candidate in $(SIZING_CANDIDATES); do \
		folder=build/sizing/$$candidate; \
		rm -rf $$folder && mkdir -p $$folder || exit 1; \
		fingers=$$($(PYTHON) -m warden.studies.candidates fingers $$candidate) || exit 1; \
		$(PYTHON) -m warden.layout.build --out $$folder/gds --fingers $$fingers || exit 1; \
		$(PYTHON) -m warden.studies.candidates schematics $$candidate --out $$folder/cells || exit 1; \
		$(SIZING_SIM) -D candidate=$$candidate $(SIZING_BENCHES) --out $$folder/benches > $$folder/benches.txt || exit 1; \
		$(SIZING_SIM) -D candidate=$$candidate domino_delay --at cload=23.4f --out $$folder/load > $$folder/load.txt || exit 1; \
		$(PYTHON) -m warden.studies.candidates check --schematic $$folder/cells/SDOM_OR2.cdl \
			$$folder/benches/spec/*/*/cells.spice $$folder/load/spec/*/*/cells.spice || exit 1; \
		$(PYTHON) -m warden.studies.candidates stand-in --schematics $$folder/cells --out $$folder/standin_cells || exit 1; \
		$(PYTHON) -m warden.studies.candidates stand-in --schematics $$folder/cells \
			--wiring $$folder/benches/netlists/SDOM_OR2.spice --out $$folder/standin_wired_cells || exit 1; \
		$(SIZING_SIM) -D candidate=$$candidate -D schematics=standin_cells domino_holding --schematic --out $$folder/standin > $$folder/standin.txt || exit 1; \
		$(SIZING_SIM) -D candidate=$$candidate -D schematics=standin_wired_cells domino_holding --schematic --out $$folder/standin_wired \
			> $$folder/standin_wired.txt || exit 1; \
	done
	$(PYTHON) -m warden.studies.sizing --runs build/sizing --out doc/results/sizing.rst $(SIZING_CANDIDATES)
