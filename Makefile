VENV := .venv
PYTHON := $(VENV)/bin/python
PACKAGES := numpy scipy scikit-rf matplotlib pytest
CONFIG := signoff/enstak.toml
CORE_CONFIG := signoff/core.toml
PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= /opt/eda/bin/python3
B ?= conversion
CORNER ?= tt

export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: sim test pytest signoff bench pending layout layout-png clean

sim: $(PYTHON) layout
	signoff sim $(CONFIG) conversion --corner tt

test: pytest signoff

pytest: $(PYTHON)
	$(PYTHON) -m pytest -q tests

signoff: $(PYTHON) layout
	signoff run $(CONFIG)
	signoff run $(CORE_CONFIG)

bench: $(PYTHON) layout
	signoff sim $(CONFIG) $(B) --corner $(CORNER)

pending:
	@cat signoff/pending

layout:
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/core.tcl

layout-png: layout
	$(PYTHON_EXE) layout/plot.py build/layout/enstak_core.gds doc/core_layout.png

$(PYTHON):
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check $(PACKAGES)

clean:
	rm -rf build
