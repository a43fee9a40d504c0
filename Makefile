# goalbias build and sign-off

VENV = build/venv
BASE_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
# use the environment that make setup writes, once it exists
PYTHON ?= $$( [ -x $(VENV)/bin/python ] && echo $(VENV)/bin/python || echo python3 )
GOALBIAS = $(PYTHON) -m goalbias.cli
SIGNOFF ?= signoff

.PHONY: all setup grid nbias drc lvs pex sim check check-area check-ring check-extracted check-resistance check-lod check-sizing check-transient check-tempco compare pytest test clean

all: grid

setup:
	$(BASE_PYTHON) -m venv --system-site-packages $(VENV)
	PIP_CACHE_DIR=build/pip-cache PIP_DISABLE_PIP_VERSION_CHECK=1 $(VENV)/bin/python -m pip install -q -e ".[test]"

grid:
	$(GOALBIAS) grid -o build/primitives

nbias:
	$(GOALBIAS) size nbias
	$(GOALBIAS) build nbias -o build/nbias

check-sizing: nbias
	$(GOALBIAS) size check --schematic build/nbias/nbias.spice

check-transient: nbias
	$(PYTHON) -m goalbias.checks.transient --schematic build/nbias/nbias.spice

check-tempco: nbias
	$(PYTHON) -m goalbias.checks.tempco --schematic build/nbias/nbias.spice

drc lvs pex: grid nbias
	$(SIGNOFF) run signoff/primitives.toml --only $@
	$(SIGNOFF) run signoff/nbias.toml --only $@

sim: grid nbias
	$(SIGNOFF) run signoff/primitives.toml --only spec
	$(SIGNOFF) run signoff/nbias.toml --only spec

check-area: grid nbias
	$(GOALBIAS) check area
	$(GOALBIAS) check area --dir build/nbias nbias

check-ring: grid nbias
	$(GOALBIAS) check ring
	$(GOALBIAS) check ring --dir build/nbias nbias

check-extracted: grid
	$(SIGNOFF) extract signoff/primitives.toml
	$(GOALBIAS) check extracted

check-resistance: grid
	$(SIGNOFF) extract signoff/primitives.toml
	$(GOALBIAS) check resistance

check-lod: grid
	$(GOALBIAS) check lod

check: check-area check-ring check-extracted check-resistance check-lod check-sizing check-transient check-tempco

compare: grid
	$(PYTHON) -m goalbias.compare

pytest:
	$(PYTHON) -m pytest -q tests

# run both configurations whole, and fail when either fails
test: nbias pytest check compare
	status=0; \
	$(SIGNOFF) run signoff/primitives.toml || status=1; \
	$(SIGNOFF) run signoff/nbias.toml || status=1; \
	exit $$status

clean:
	rm -rf build spec
