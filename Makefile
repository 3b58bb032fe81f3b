VENV ?= build/venv
PYTHON = $(VENV)/bin/python
CONFIG = signoff/bdfvf.toml
DESIGN = designs/bdfvf.toml
ARRAY = designs/sram8t.toml

TABLES = build/tables/pfet_tt_27.npz

.PHONY: all build sizing netlists layouts ringcheck tables fit gate check test signoff crossings margins clean

all: build gate check

$(VENV)/installed: pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e ".[test]"
	touch $@

build: tables sizing netlists layouts ringcheck

# the block (scheme b), the other attempts of the bias study, the neighbours,
# and the bitcell with its sleep switch from the tables
sizing: $(TABLES)
	$(PYTHON) -m blubuffersizer size --scheme b --out $(DESIGN)
	$(PYTHON) -m blubuffersizer size --scheme a
	$(PYTHON) -m blubuffersizer size --scheme c
	$(PYTHON) -m blubuffersizer size --scheme d
	$(PYTHON) -m blubuffersizer size --scheme d --targets designs/targets/e.toml --out designs/attempts/e.toml
	$(PYTHON) -m blubuffersizer size --scheme d --targets designs/targets/f.toml --out designs/attempts/f.toml
	$(PYTHON) -m blubuffersizer size --scheme class_a
	$(PYTHON) -m blubuffersizer size --scheme sf
	$(PYTHON) -m blubuffersizer size --scheme dtmos
	$(PYTHON) -m blubuffersizer size --scheme sram8t

netlists: $(VENV)/installed sizing
	$(PYTHON) -m blubuffersizer --design $(DESIGN) netlist
	$(PYTHON) -m blubuffersizer --design designs/neighbours/class_a.toml netlist
	$(PYTHON) -m blubuffersizer --design designs/neighbours/sf.toml netlist
	$(PYTHON) -m blubuffersizer --design designs/neighbours/dtmos.toml netlist
	$(PYTHON) -m blubuffersizer --design $(ARRAY) netlist
	$(PYTHON) -m blubuffersizer benches

layouts: $(VENV)/installed sizing
	$(PYTHON) -m blubuffersizer --design $(DESIGN) layout
	$(PYTHON) -m blubuffersizer --design $(ARRAY) layout

# the substrate guard ring of the block, against its netlist
ringcheck: netlists layouts
	$(PYTHON) -m blubuffersizer ringcheck build/gds/bdfvf.gds cells/bdfvf.spice

tables: $(TABLES)

$(TABLES): $(VENV)/installed blubuffersizer/tables.py blubuffersizer/wells.py blubuffersizer/substrate.py blubuffersizer/archive.py
	$(PYTHON) -m blubuffersizer tables

fit: $(TABLES)
	$(PYTHON) -m blubuffersizer fit

# the tables scale only over the core's finger widths
check: $(TABLES)
	$(PYTHON) -m blubuffersizer --design designs/core.toml check

gate: $(VENV)/installed
	$(PYTHON) -m blubuffersizer --design designs/core.toml gate

test: $(VENV)/installed
	$(PYTHON) -m pytest -q -n auto --dist loadfile

signoff: build
	signoff run $(CONFIG)
	signoff run signoff/retention.toml

# every bench at the crossings outside CI, and the input current at its own 27 C
CROSSINGS = --corner ss_low_rc,sf,fs --samples 0

crossings: build
	signoff sim study/crossings.toml dc psrr load ac startup thd cin noise slew $(CROSSINGS) \
		--at temp=-40,125 --at vdd=1.62,1.98 --out build/crossings
	signoff sim study/crossings.toml dc $(CROSSINGS) --at temp=27 --at vdd=1.62,1.98 --out build/crossings27

# the bitcell's margins and data-retention voltage at every corner, outside CI
margins: netlists
	$(PYTHON) -m blubuffersizer margins --plot doc/sram8t_butterfly.png

clean:
	rm -rf build
