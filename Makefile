SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
export PYENV_VERSION := 3.12.1

VENV := .venv
PYTHON := $(VENV)/bin/python
FORGE := $(VENV)/bin/ifmux-forge
STAGE := scripts/stage
CONFIG := signoff/ifx.toml
SOURCES := $(shell sed -n 's/^source = "\(.*\)"/\1/p' cells/catalogue.toml)
CORNERS ?= typ slow

.PHONY: all env rules template cells cases extract side lib compare cellmix block pin-access update test check clean

all: cells extract lib block

env: $(VENV)/.done

# requirements.lock is generated from requirements.in by the command in its header. The environment's
# bytecode is compiled once here, because PYTHONDONTWRITEBYTECODE keeps every later import from
# writing it, and gdsfactory with ihp-gdsfactory then takes twice as long to import.
UV_INSTALL := $(VENV)/bin/uv pip install --quiet --compile-bytecode --python $(PYTHON)

$(VENV)/.done: pyproject.toml requirements.lock
	python3.12 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet uv==0.13.15
	$(VENV)/bin/uv pip sync --quiet --compile-bytecode --python $(PYTHON) requirements.lock
	$(UV_INSTALL) --no-deps ihp-gdsfactory==2.0.1
	$(UV_INSTALL) --no-deps -e .
	touch $@

# generated from the kit; commit the result
rules: env
	$(FORGE) rules --from-kit

template: env
	$(FORGE) template --from-kit

# Every stale cell in one process, because gdsfactory with ihp-gdsfactory takes long to import. A cell
# is stale when its views are missing or its inputs hash otherwise than when it was built, so a
# planted fault rebuilds only the cells it touches.
cells: env
	@stale="$$($(PYTHON) scripts/stale_cells build $(SOURCES))"; \
	if [ -z "$$stale" ]; then echo "cells: every cell is built from its present inputs"; \
	else $(FORGE) synth $$stale --rules rules/sg13g2.toml --template templates/sg13g2_row.toml --out build && \
	$(PYTHON) scripts/stale_cells --stamp build $$stale; fi

# synthesiser cases from tests/cases, built and judged apart from the library
cases: env
	$(FORGE) synth tests/cases/generator_*.cir --catalogue tests/cases/generator_catalogue.toml --rules rules/sg13g2.toml --template templates/sg13g2_row.toml --out build/cases
	signoff run signoff/cases.toml --only drc,lvs,lef,abutment

# the library, and the kit inverter that the side-driver benches drive diffusion inputs with
extract: cells
	signoff extract $(CONFIG)
	signoff extract $(CONFIG) sg13g2_inv_1

# side-driver penalties of the diffusion-input cells at both corners, into build/side for the datasheets
side: env
	$(PYTHON) -m ifmux_forge.benches.side --all

# characterises what the last extraction wrote, then writes the Verilog and datasheets from the Liberty
lib: env side
	$(FORGE) lib --corners $(CORNERS) --config $(CONFIG)

# the kit neighbours through our own testbenches, beside the records of make lib; writes doc/compare.rst
compare: lib
	$(PYTHON) -m ifmux_forge.compare --config $(CONFIG)
	$(FORGE) lib --views-only --config $(CONFIG)

CELLMIX := build/block/cellmix

# The flow does not merge the GDS again when only a cell's GDS has changed, so every run starts
# from an empty folder. It reads build/lef, build/gds and build/lib as make cells and make lib left them.
cellmix: env
	rm -rf $(CELLMIX) && mkdir -p $(CELLMIX)
	$(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/block/cellmix/config.mk \
		PROJECT_DIR=$(CURDIR) WORK_HOME=$(CURDIR)/$(CELLMIX) > $(CELLMIX)/flow.log 2>&1 || \
		{ tail -n 40 $(CELLMIX)/flow.log; exit 1; }
	@awk '/^Log +Elapsed/ { table = "" } { table = table $$0 "\n" } END { printf "%s", table }' $(CELLMIX)/flow.log
	$(PYTHON) scripts/copy_pin_datatype.py $(CELLMIX)/results/ihp-sg13g2/cellmix/base/6_final.gds $(CELLMIX)/6_final.gds

# the routed blocks; the demonstrator's two variants join cellmix once they exist
block: cellmix

# OpenROAD's pin access on every built cell, beside the kit's neighbours as a control; 3 to 15 minutes
pin-access: cells
	LEF_DIR=build/lef OUT=build/pin_access scripts/pin_access.sh

# the only target that writes the committed views
update:
	mkdir -p lef lib verilog doc/datasheets
	cp build/lef/*.lef lef/
	cp build/lib/*.lib lib/
	cp build/verilog/*.v verilog/
	cp build/doc/*.md doc/datasheets/

test: env
	$(VENV)/bin/pytest -q

check: env
	@$(STAGE) cells $(MAKE) --no-print-directory cells
	@$(STAGE) extraction sh -c 'signoff extract $(CONFIG) && signoff extract $(CONFIG) sg13g2_inv_1'
	@$(STAGE) lib $(MAKE) --no-print-directory lib
	@$(STAGE) cellmix $(MAKE) --no-print-directory cellmix
	@$(STAGE) tests $(VENV)/bin/pytest -q --durations=10
	@$(STAGE) signoff signoff run $(CONFIG)
	@echo "Open items (signoff/pending):"
	@grep -v '^#' signoff/pending | sed '/^$$/d;s/^/  /'

clean:
	rm -rf build
