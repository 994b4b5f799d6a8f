PYTHON ?= python3
CONFIG = signoff/warden.toml

.PHONY: all install gds lef views spacing extract signoff test clean probes sizing

all: spacing signoff

install:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

gds: install
	$(PYTHON) -m warden.layout.build --out build/gds

lef: gds
	$(PYTHON) -m warden.lef --gds build/gds --out build/lef

views: lef
	cp build/lef/*.lef lef/

spacing: gds
	$(PYTHON) -m warden.spacing --gds build/gds --out build/spacing

extract: lef
	signoff extract $(CONFIG)

signoff: lef
	signoff run $(CONFIG)

test: install
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build

probes:
	$(MAKE) -f benches/probes/probes.mk probes

# the domino benches on the schematics of cells/ at every corner, at -40 C and 125 C
CORNERS = typ_1p20V_25C,slow_1p08V_125C,fast_1p32V_m40C
STUDY_BENCHES = domino_delay domino_keeper domino_keeper_check domino_holding domino_parked domino_cost

sizing:
	signoff sim benches/domino/study.toml $(STUDY_BENCHES) --schematic --corner $(CORNERS) \
		--at temp=-40,125 -j 2 --out build/sizing/study
