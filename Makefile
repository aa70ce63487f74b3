# horizon-lna

BENCHES := sp noise p1db idle function loop carrier bias_loops
CONFIG := signoff/lna.toml
PYTHON ?= python3

.PHONY: all typical check test signoff tables budget bias crossings plots results clean rules

all: typical

# every bench once at the typical corner, one line of figures each
typical:
	@set -e; for bench in $(BENCHES); do \
		signoff sim $(CONFIG) $$bench --corner tt --samples 0 | grep "^$$bench tt:"; \
	done

check: test signoff

test:
	$(PYTHON) -m pytest tests -q

signoff:
	signoff run $(CONFIG)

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

results:
	$(PYTHON) doc/results.py
