PYTHON ?= python3
CONFIG = signoff/bdfvf.toml

.PHONY: all build netlists layouts gate test signoff clean

all: build gate

build: netlists layouts

netlists:
	$(PYTHON) -m blubuffersizer netlist

layouts:
	$(PYTHON) -m blubuffersizer layout

gate:
	$(PYTHON) -m blubuffersizer gate

test:
	$(PYTHON) -m pytest -q

signoff: build
	signoff run $(CONFIG)

clean:
	rm -rf build
