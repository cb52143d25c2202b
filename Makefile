# CODAT lane: build, tests and benches.
PYTHON ?= python3
CORNER ?= tt
SIGNOFF_CONFIG = signoff/codat.toml

.PHONY: build rtl channel test lane blocks logic lane-vtune-offset plots check clean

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

logic: build
	signoff sim $(SIGNOFF_CONFIG) logic

# Eye, step and training plots from the lane bench run of one corner (make lane first)
plots:
	$(PYTHON) benches/plots.py build/signoff/codat.sim.lane/spec/lane/$(CORNER) --corner $(CORNER)

check: build
	signoff run $(SIGNOFF_CONFIG)

clean:
	rm -rf build
	$(MAKE) -C rtl clean

# The lane at typical with vtune set for a tank 1 % fast, so that the data must follow the lane's own clock.
lane-vtune-offset: build
	CODAT_TANK_TARGET_GHZ=8.08 signoff sim $(SIGNOFF_CONFIG) lane --corner tt
