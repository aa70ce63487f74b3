# horizon-lna

BENCHES := sp noise p1db idle function loop carrier carrier_cut compression bias_loops supply_step low_gain gain_states_p1db two_tone lg_switch enable enable_sequence
CONFIG := signoff/lna.toml
PYTHON ?= python3
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

.PHONY: model-records all typical check test signoff layout extracted layout-plot tables budget bias crossings plots s2p results clean rules

all: typical

# every bench once at the typical corner, one line of figures each
typical: extracted
	@set -e; for bench in $(BENCHES); do \
		signoff sim $(CONFIG) $$bench --corner tt --samples 0 | grep "^$$bench tt[ :]"; \
	done

check: test rules signoff

test:
	$(PYTHON) -m pytest tests -q

# sign-off builds nothing, so the core's GDS is drawn and its simulated netlist written first
signoff: layout extracted
	signoff run $(CONFIG)
	signoff run signoff/lna_core.toml

layout:
	$(KLAYOUT) -r layout/lna_core.py

# Magic's extraction of the drawn core, with its parallel devices merged for the benches
extracted: layout
	signoff extract signoff/lna_core.toml lna_core
	$(PYTHON) layout/merge_parallel.py build/extracted/lna_core.spice build/extracted/lna_core_merged.spice

layout-plot: layout
	$(KLAYOUT) -r layout/plot.py

# LU.b and the wide-line spacing rules, measured by our own script on the drawn core
rules: layout
	$(PYTHON) layout/rules.py build/gds/lna_core.gds

tables:
	$(PYTHON) design/sweep.py

budget:
	$(PYTHON) design/budget.py

bias:
	$(PYTHON) design/bias_check.py

# the short benches once at each crossing of design/crossings.toml, written to doc/crossings.md
crossings:
	$(PYTHON) design/crossings.py

clean:
	rm -rf build spec

plots:
	$(PYTHON) doc/plots.py

# Touchstone files of the sp bench at the four corners, in build/s2p
s2p: extracted
	$(PYTHON) design/s2p.py

results:
	$(PYTHON) doc/results.py

# model IIP3 and OP1dB from 0.15 to 2 GHz at every corner, written to doc/model_records.md
model-records: extracted
	$(PYTHON) design/model_records.py
