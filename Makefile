PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: setup test unit signoff demo plots clean

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# The README's test command: unit tests, every sign-off configuration, then what is open
test: setup unit signoff
	@echo "== signoff/pending"
	@cat signoff/pending

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

# The whole modulator converting a slow sine at typical
demo: setup
	signoff sim signoff/olenta.toml sine --corner tt

# Datasheet plots, from runs made here (matplotlib is needed for this target only)
plots:
	signoff sim signoff/olenta.toml ron --corner ss_cold
	$(PYTHON) doc/plots/ron_plot.py build/signoff/olenta.sim.ron/spec/ron/ss_cold/ron.txt doc/plots/ron_ss_cold.png

clean:
	rm -rf build spec
