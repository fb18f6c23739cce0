SHELL := /bin/bash
VENV := .venv
PYTHON := $(VENV)/bin/python
FORGE := $(VENV)/bin/ifmux-forge
export PYENV_VERSION := 3.12.1

.PHONY: all env

all: env

env: $(VENV)/.done

$(VENV)/.done: pyproject.toml
	python3.12 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet uv
	$(VENV)/bin/uv pip install --python $(PYTHON) 'gdsfactory~=9.51.0' 'gplugins[sax]~=2.1.0' pdk-schema scikit-rf liberty-parser pytest
	$(VENV)/bin/uv pip install --python $(PYTHON) --no-deps ihp-gdsfactory==2.0.1
	$(VENV)/bin/uv pip install --python $(PYTHON) --no-deps -e .
	touch $@
