# CODAT lane: build, tests and benches.
PYTHON ?= python3
CORNER ?= tt
SIGNOFF_CONFIG = signoff/codat.toml

.PHONY: build rtl channel test lane blocks lane-vtune-offset plots check clean

build: rtl channel

rtl:
	$(MAKE) -C rtl

channel: channel/stripline.sp

channel/stripline.sp: channel/build.py
	$(PYTHON) channel/build.py

test: build
	$(PYTHON) -m pytest -q tests

blocks: build
	signoff sim $(SIGNOFF_CONFIG) blocks --corner $(CORNER)

lane: build
	signoff sim $(SIGNOFF_CONFIG) lane --corner $(CORNER)

plots: build
	$(PYTHON) model/plots.py

check: build
	signoff run $(SIGNOFF_CONFIG)

clean:
	rm -rf build
	$(MAKE) -C rtl clean
