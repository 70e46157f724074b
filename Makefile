# ------------------------------------------------------------------------------
# Makefile   Build, benches, sign-off, plots and tests of Doofold
# ------------------------------------------------------------------------------

PYTHON         ?= python3
VENV           := build/venv
CONFIGS        := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
LAYOUTS        := $(patsubst layout/%.tcl,build/layout/%.done,$(wildcard layout/*.tcl))
MAGICRC        := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
BENCH          ?= step
CORNER         ?= tt
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
JOBS           ?= 15

.PHONY: all build layout model bench signoff crossings mismatch sizing plots test clean

all: build layout model

# test environment
build: $(VENV)/done

$(VENV)/done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir --quiet -r requirements.txt
	touch $@

# drawn blocks
layout: $(LAYOUTS)

# Each script writes its own folder. Magic exits 0 even when its script fails,
# so the cell's presence is checked.
build/layout/%.done: layout/%.tcl
	mkdir -p build/layout
	rm -f $@ build/layout/$*/$*.mag
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null
	test -f build/layout/$*/$*.mag
	touch $@

# OTA model, compiled for ngspice
model: build/model/doofold_ota.osdi

build/model/doofold_ota.osdi: model/doofold_ota.va
	mkdir -p build/model
	openvaf $< -o $@

# one bench at one corner, while designing
bench: layout model
	signoff sim signoff/doofold.toml $(BENCH) --corner $(CORNER)

# whole sign-off of every configuration
# The configurations run side by side, each into its own log, printed in turn.
# signoff splits its cores evenly among a configuration's planted faults, so
# 15 lets each of doofold's three faults run its five corners at once.
signoff: layout model
	@mkdir -p build/signoff; status=0; pids=""; \
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); jobs=2; \
		[ $$name = doofold ] && jobs=$(JOBS); \
		signoff run -j $$jobs $$config > build/signoff/$$name.log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/signoff/$$(basename $$config .toml).log; done; \
	exit $$status

# op and step at the range crossings and skews, and the step with the
# reference moved, outside CI
crossings: layout
	@status=0; for config in crossings/crossings.toml crossings/reference.toml; do \
		signoff run $$config || status=1; done; exit $$status

# step over 30 mismatch samples at typical, outside CI
mismatch: layout
	signoff run crossings/mismatch.toml

# gm/ID sizing and Vds/Vdsat report on the schematic, outside the sign-off.
# System python3 serves, because the script needs the standard library only.
sizing:
	$(PYTHON) sizing/size.py

# datasheet plots at the typical corner, outside sign-off and CI
plots: build layout build/layout/cmfb/cmfb.gds
	@test -n "$(KLAYOUT_PYTHON)" || { echo "plots: set PYTHON_EXE to a Python with KLayout's module" >&2; exit 1; }
	$(VENV)/bin/python doc/plots.py
	$(KLAYOUT_PYTHON) layout/picture.py fc_ota
	$(KLAYOUT_PYTHON) layout/picture.py cmfb
	$(KLAYOUT_PYTHON) layout/picture.py bias_gen
	$(KLAYOUT_PYTHON) layout/picture.py feedback

# The cmfb script writes no GDS, so Magic writes one from its cell for the picture.
build/layout/cmfb/cmfb.gds: build/layout/cmfb.done
	rm -f $@
	cd build/layout/cmfb && printf 'load cmfb\ngds write cmfb.gds\nquit -noprompt\n' \
		| magic -dnull -noconsole -rcfile $(MAGICRC)
	test -f $@

test: build
	$(VENV)/bin/python -m pytest -q tests

clean:
	rm -rf build
