VENV := .venv
PYTHON := $(VENV)/bin/python
CONFIG := signoff/enstak.toml
CORE_CONFIG := signoff/core.toml
PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= /opt/eda/bin/python3
B ?= conversion
CORNER ?= tt

export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: sim test pytest signoff bench pending layout layout-png iip3 sweeps mismatch-corners filter receiver clean

sim: $(VENV)/installed layout
	signoff sim $(CONFIG) conversion --corner tt

test: pytest signoff

pytest: $(VENV)/installed
	$(PYTHON) -m pytest -q tests

signoff: $(VENV)/installed layout
	signoff run $(CONFIG)
	signoff run $(CORE_CONFIG)

bench: $(VENV)/installed layout
	signoff sim $(CONFIG) $(B) --corner $(CORNER)

iip3: $(VENV)/installed layout
	$(PYTHON) -m enstak.records iip3

sweeps: $(VENV)/installed layout
	$(PYTHON) -m enstak.records sweeps

mismatch-corners: $(VENV)/installed layout
	$(PYTHON) -m enstak.records mismatch-corners

filter: $(VENV)/installed layout
	$(PYTHON) -m enstak.records filter

receiver: $(VENV)/installed layout
	$(PYTHON) -m enstak.records receiver

pending:
	@cat signoff/pending

layout:
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/core.tcl

layout-png: layout
	$(PYTHON_EXE) layout/plot.py build/layout/enstak_core.gds doc/core_layout.png

# the packages that pyproject.toml pins; the package itself runs from the tree
$(VENV)/installed: pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check $$($(PYTHON) -c 'import tomllib; \
	    project = tomllib.load(open("pyproject.toml", "rb"))["project"]; \
	    print(" ".join(project["dependencies"] + sum(project["optional-dependencies"].values(), [])))')
	touch $@

clean:
	rm -rf build
