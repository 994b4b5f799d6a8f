PYTHON ?= python3
CONFIG = signoff/warden.toml

.PHONY: all install gds lef views spacing extract lib verilog kitref kitref-typ signoff signoff-kitref test clean probes sizing

JOBS ?= $(shell nproc)
CELLS = INV_X1 TIEHI TIELO TAP FILL_X1 FILL_X2 FILL_X4 DOM_OR2 SDOM_OR2
CORNERS = typ_1p20V_25C,slow_1p08V_125C,fast_1p32V_m40C
corner_flags = $(foreach corner,$(subst $(comma), ,$(1)),--corner $(corner))
comma = ,
KIT_LEF = $$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef

all: spacing lib kitref-typ signoff signoff-kitref

install:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

gds: install
	$(PYTHON) -m warden.layout.build --out build/gds

lef: gds
	$(PYTHON) -m warden.lef --gds build/gds --out build/lef

# committed views: the built LEF and Liberty, and Verilog made from that Liberty
views: lef lib
	cp build/lef/*.lef lef/
	cp build/lib/*.lib lib/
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
		--netlists build/extracted --runs build/char --out build/lib -j $(JOBS)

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

# the sign-off reads the Liberty that make lib and make kitref-typ built
signoff: lef verilog
	signoff run $(CONFIG)

# verbose, so that the reference check's median error at each corner is printed
signoff-kitref:
	signoff run signoff/kitref.toml -v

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
