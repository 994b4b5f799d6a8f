PYTHON ?= python3
CONFIG = signoff/warden.toml

.PHONY: all install gds lef views extract signoff test clean probes

all: signoff

install:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

gds: install
	$(PYTHON) -m warden.layout.build --out build/gds

lef: gds
	$(PYTHON) -m warden.lef --gds build/gds --out build/lef

views: lef
	cp build/lef/*.lef lef/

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
