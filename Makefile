# BORLAP: SKY130 layout primitives and the sdm2 modulator

VENV ?= .venv
PYTHON := $(VENV)/bin/python
# klayout comes from $(PYTHON_EXE) where that interpreter has it, otherwise from PyPI
KLAYOUT_PYTHON := $(shell $(PYTHON_EXE) -c 'import klayout.db' >/dev/null 2>&1 && echo $(PYTHON_EXE))
BASE_PYTHON := $(or $(KLAYOUT_PYTHON),python3)
SITE := $(if $(KLAYOUT_PYTHON),--system-site-packages,)
PYTEST_FLAGS ?= -q

.PHONY: all env prims mod-cells mod check test signoff-prims signoff-mod study clean

all: mod

env: $(VENV)/.done

$(VENV)/.done: pyproject.toml
	$(BASE_PYTHON) -m venv $(SITE) $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet numpy scipy matplotlib pytest $(if $(KLAYOUT_PYTHON),,klayout)
	touch $@

prims: env
	$(PYTHON) -m borlap.sweep --out build/prims

signoff-prims: prims
	signoff run signoff/prims.toml

# The modulator's cells and the views of the primitives they place, then the blocks' LVS netlists from xschem. xschem needs
# a .xschem folder in HOME, and undo kept in memory where several runs start together.
XSCHEM_RC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM_LVS := set undo_type memory; set top_is_subckt 1; set lvs_netlist 1; append XSCHEM_LIBRARY_PATH :$(CURDIR)/build/mod:$(CURDIR)/xschem

MOD_SCHEMATICS := ota bootstrap_switch clkgen comparator dacdrive refs int1 int2

mod-cells: env
	$(PYTHON) -m borlap.blocks.ota --out build/mod
	$(PYTHON) -m borlap.blocks.bootstrap_switch --out build/mod
	$(PYTHON) -m borlap.blocks.midrail --out build/mod
	$(PYTHON) -m borlap.blocks.clkgen --out build/mod
	$(PYTHON) -m borlap.blocks.comparator --out build/mod
	$(PYTHON) -m borlap.blocks.dacdrive --out build/mod
	$(PYTHON) -m borlap.blocks.refs --out build/mod
	$(PYTHON) -m borlap.blocks.integrator --out build/mod
	mkdir -p $(HOME)/.xschem
	for cell in $(MOD_SCHEMATICS); do \
		xschem -n -s -q -x --rcfile $(XSCHEM_RC) --tcl '$(XSCHEM_LVS)' -o build/mod --netlist_filename $$cell.spice xschem/$$cell.sch || exit 1; \
		test -s build/mod/$$cell.spice || exit 1; \
	done

signoff-mod: mod-cells
	signoff run signoff/mod.toml

test: env prims mod-cells
	$(PYTHON) -m pytest $(PYTEST_FLAGS)

# The loop study tables are generated; the note Behavioural loop model discusses them.
study: env
	$(PYTHON) -m borlap.model.study > doc/loop_study.md

# The modulator is not whole yet: sign off what exists and print what is pending.
mod: signoff-prims signoff-mod
	@echo "pending:"; cat signoff/pending

check: signoff-prims signoff-mod test

clean:
	rm -rf build
