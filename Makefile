# Lograd build and checks

VENV := build/venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
CONFIG := signoff/lograd.toml
CORE_CONFIG := signoff/lograd_core.toml
BENCHES := transmit sparam compression bias loop loop_sum loop_follower loop_level startup kick kick_drive match_loss unit core switch model model_gain
EXTRACTED := build/extracted/lograd_core.spice
FOLDED := build/extracted/lograd_core_folded.spice
CROSSINGS := ss_cold,ss_cold_low_rc,ss_hot_low_rc,ff_cold_high_rc,ff_hot_high_rc,ff_hot_low_vdd

.PHONY: all venv gmid gds extract test benches table plots check signoff pending mismatch crossings clean

all: table

# Python environment with the project's package
venv: $(VENV)/.done
$(VENV)/.done: pyproject.toml
	/usr/bin/python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet numpy scipy scikit-rf matplotlib pytest gdstk
	$(PYTHON) -m pip install --quiet --no-deps -e .
	touch $@

# gm/ID look-up tables
gmid: venv
	$(PYTHON) scripts/gmid.py

# drawn core, its extraction and the folded netlist that the benches simulate
gds: venv
	$(PYTHON) scripts/draw_core.py

extract: gds
	signoff extract $(CORE_CONFIG) lograd_core
	$(PYTHON) scripts/fold_extracted.py $(EXTRACTED) $(FOLDED)

test: venv
	$(PYTHON) -m pytest -v tests

# every bench at the typical corner
benches: venv extract
	@for bench in $(BENCHES); do \
	  echo "== $$bench at tt"; \
	  signoff sim $(CONFIG) $$bench --corner tt || echo "== $$bench at tt failed"; \
	done

table: benches
	$(PYTHON) scripts/table.py $(BENCHES)

# datasheet plots from their own sign-off runs, and the layout picture. Forcing ff_cold onto
# the rows of tt alone (dc_power, pae_typical) makes signoff sim exit non-zero, so its status
# is ignored and the plot script refuses any trace that is missing.
plots: venv extract
	-signoff sim $(CONFIG) compression sparam model --corner tt,ff_cold --samples 0 -j 6 --out build/plots/rf
	-signoff sim $(CONFIG) bias --corner ss_cold,tt,ff_cold --at temp=-40,27,85 --at vdd=1.62,1.8,1.98 \
	  --samples 0 -j 6 --out build/plots/bias
	$(PYTHON) scripts/plots.py
	$(PYTHON) scripts/plot_layout.py

# both configurations, the core's first, then the minutes of each bench
signoff: venv extract
	@status=0; \
	signoff run $(CORE_CONFIG) || status=1; \
	signoff run $(CONFIG) || status=1; \
	$(PYTHON) scripts/bench_minutes.py build/signoff/lograd || status=1; \
	exit $$status

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

check: venv gmid test pending signoff

# longer runs outside CI, whose results are recorded in the README
mismatch: venv extract
	-signoff sim $(CONFIG) bias --corner tt,ss_cold,ss_hot,ff_cold --at vdd=1.62,1.98 --samples 300 --out build/mismatch
	$(PYTHON) scripts/mismatch.py build/mismatch/spec/values.csv

crossings: venv extract
	signoff sim $(CONFIG) core bias loop loop_sum loop_follower loop_level switch match_loss sparam --corner $(CROSSINGS) --samples 0 --out build/crossings

clean:
	rm -rf build
