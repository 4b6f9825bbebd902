# Lograd build and checks

VENV := build/venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
CONFIG := signoff/lograd.toml
BENCHES := transmit sparam compression bias loop startup kick kick_drive match_loss unit switch

.PHONY: all venv gmid test benches table plots check signoff pending clean

all: table

# Python environment with the project's package
venv: $(VENV)/.done
$(VENV)/.done: pyproject.toml
	/usr/bin/python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet numpy scipy scikit-rf matplotlib pytest
	$(PYTHON) -m pip install --quiet --no-deps -e .
	touch $@

# gm/ID look-up tables
gmid: venv
	$(PYTHON) scripts/gmid.py

test: venv
	$(PYTHON) -m pytest -v tests

# every bench at the typical corner
benches: venv
	@for bench in $(BENCHES); do \
	  echo "== $$bench at tt"; \
	  signoff sim $(CONFIG) $$bench --corner tt || echo "== $$bench at tt failed"; \
	done

table: benches
	$(PYTHON) scripts/table.py $(BENCHES)

# datasheet plots from the typical-corner runs of make benches
plots: venv
	$(PYTHON) scripts/plots.py

signoff: venv
	signoff run $(CONFIG)

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

check: venv gmid test pending signoff

clean:
	rm -rf build
