VENV := .venv
PYTHON := $(VENV)/bin/python
PACKAGES := numpy scipy scikit-rf matplotlib pytest
CONFIG := signoff/enstak.toml
B ?= conversion
CORNER ?= tt

export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: sim test pytest signoff bench pending clean

sim: $(PYTHON)
	signoff sim $(CONFIG) conversion --corner tt

test: pytest signoff

pytest: $(PYTHON)
	$(PYTHON) -m pytest -q tests

signoff: $(PYTHON)
	signoff run $(CONFIG)

bench: $(PYTHON)
	signoff sim $(CONFIG) $(B) --corner $(CORNER)

pending:
	@cat signoff/pending

$(PYTHON):
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check $(PACKAGES)

clean:
	rm -rf build
