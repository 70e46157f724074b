# ------------------------------------------------------------------------------
# Makefile   Build, benches, sign-off and tests of Doofold
# ------------------------------------------------------------------------------

PYTHON  ?= python3
VENV    := build/venv
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH   ?= step
CORNER  ?= tt

.PHONY: all build bench signoff test clean

all: build

# test environment
build: $(VENV)/done

$(VENV)/done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir --quiet -r requirements.txt
	touch $@

# one bench at one corner, while designing
bench:
	signoff sim signoff/doofold.toml $(BENCH) --corner $(CORNER)

# whole sign-off of every configuration
signoff:
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

test: build
	$(VENV)/bin/python -m pytest -q tests

clean:
	rm -rf build
