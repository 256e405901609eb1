PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: setup test unit layout signoff signoff-olenta demo plots crossings clean

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# The README's test command: unit tests beside the layout build and every sign-off
# configuration, then what is open
test: setup
	@$(MAKE) --no-print-directory -j$(words unit $(CONFIGS)) unit signoff
	@echo "== signoff/pending"
	@cat signoff/pending

unit:
	$(PYTHON) -m pytest -q tests

# The drawn blocks' configurations are short, so they run beside the modulator's on two
# cores each, and each one's report is printed when it ends.
DRAWN := $(filter-out signoff/olenta.toml,$(CONFIGS))

signoff: signoff-olenta $(patsubst signoff/%.toml,signoff-%,$(DRAWN))

signoff-olenta: layout
	@echo "== signoff run signoff/olenta.toml"
	@signoff run signoff/olenta.toml

signoff-%: layout
	@mkdir -p build/logs
	@signoff run -j 2 signoff/$*.toml >build/logs/signoff-$*.log 2>&1; code=$$?; \
	  echo "== signoff run signoff/$*.toml"; cat build/logs/signoff-$*.log; exit $$code

# Drawn blocks, from their Magic scripts; each script runs in build/layout and writes CELL.mag and CELL.gds there.
# The kit's device generators give subcells the same names in every script, so a script run
# again over the others' files breaks their cells: any change rebuilds the folder from empty.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
SCRIPTS := $(wildcard layout/*.tcl)
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.mag,$(SCRIPTS))

layout: build/layout/.built

build/layout/.built: $(SCRIPTS)
	rm -rf build/layout
	mkdir -p build/layout
	@for script in $(SCRIPTS); do \
	  cell=$$(basename $$script .tcl); \
	  echo "magic $$script"; \
	  (cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../$$script </dev/null >$$cell.log 2>&1) || { tail -20 build/layout/$$cell.log; exit 1; }; \
	  test -f build/layout/$$cell.mag && test -f build/layout/$$cell.gds || { echo "$$script wrote no $$cell.mag or $$cell.gds"; exit 1; }; \
	done
	touch $@

# The whole modulator converting a slow sine at typical
demo: setup layout
	signoff sim signoff/olenta.toml sine --corner tt

# Datasheet plots, from runs and layouts made here; each plot names the commit of its run
RUN := $(shell git rev-parse --short HEAD)
SIM := build/signoff/olenta.sim

plots: layout
	for cell in $(patsubst build/layout/%.mag,%,$(LAYOUTS)); do \
	  $(PYTHON) doc/plots/layout_png.py build/layout/$$cell.gds doc/plots/layout_$$cell.png \
	    "$$cell, make layout at commit $(RUN)" || exit 1; \
	done
	signoff sim signoff/olenta.toml ron --corner ss_cold
	$(PYTHON) doc/plots/ron_plot.py $(SIM).ron/spec/ron/ss_cold/ron.txt doc/plots/ron_ss_cold.png \
	  "signoff sim ron at ss_cold, commit $(RUN)"
	signoff sim signoff/olenta.toml noise --corner tt
	PYTHONPATH=$(CURDIR) $(PYTHON) doc/plots/noise_plot.py $(SIM).noise/spec/noise/tt/noise_density.txt doc/plots/noise_tt.png \
	  "signoff sim noise at tt, commit $(RUN), ota1, sc1 and trim extracted"
	signoff sim signoff/olenta.toml model --corner ff_hot
	PYTHONPATH=$(CURDIR) $(PYTHON) doc/plots/spectrum_plot.py $(SIM).model/spec/model/ff_hot/sine_bits.npy doc/plots/spectrum_ff_hot.png \
	  "signoff sim model at ff_hot, commit $(RUN)"
	signoff sim signoff/plots/olenta_plots.toml dc_sweep --corner tt
	$(PYTHON) doc/plots/dc_plot.py build/signoff/olenta_plots.sim.dc_sweep/spec/dc_sweep/tt/transistors.txt \
	  build/signoff/olenta_plots.sim.dc_sweep/spec/dc_sweep/tt/model.txt doc/plots/dc_tt.png \
	  "signoff sim dc_sweep at tt, commit $(RUN), ota1, sc1 and trim extracted"

clean:
	rm -rf build spec

# Crossings of the specification's ranges, once and outside CI; writes doc/crossings.md
crossings: layout
	$(PYTHON) -m olenta.crossings
