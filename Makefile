VENV ?= build/venv
PYTHON = $(VENV)/bin/python
CONFIG = signoff/bdfvf.toml
DESIGN = designs/core.toml

.PHONY: all build netlists layouts gate test signoff clean

all: build gate

$(VENV)/installed: pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e ".[test]"
	touch $@

build: netlists layouts

netlists: $(VENV)/installed
	$(PYTHON) -m blubuffersizer --design $(DESIGN) netlist

layouts: $(VENV)/installed
	$(PYTHON) -m blubuffersizer --design $(DESIGN) layout

gate: $(VENV)/installed
	$(PYTHON) -m blubuffersizer --design $(DESIGN) gate

test: $(VENV)/installed
	$(PYTHON) -m pytest -q

signoff: build
	signoff run $(CONFIG)

clean:
	rm -rf build
