# ------------------------------------------------------------------------------
# Makefile
# Benches, tests and sign-off of the LNA macro
# ------------------------------------------------------------------------------

CONFIG  := signoff/lna.toml
CONFIGS := signoff/lna_core.toml signoff/lna.toml
CORNER  ?= tt
PYTHON  ?= python3
BENCHES := sparam noise ripple stability model wake wake_strong power_down power_up

.PHONY: all setup $(BENCHES) test layout rules signoff check pending plots schematic crossings two_tone clean

# main benches at one corner, on the extracted core, figures printed
all: setup layout $(BENCHES)

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

$(BENCHES): layout
	signoff sim $(CONFIG) $@ --corner $(CORNER)

test: setup layout
	$(PYTHON) -m pytest -q tests

# drawn core, built and never committed
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
layout:
	mkdir -p build/gds
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r layout/lna_core.py

# the project's own measure of LU.b and the wide-metal spacing rules
rules: layout
	$(PYTHON) layout/rules.py build/gds/lna_core.gds

signoff: layout
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# what CI runs; the open items are printed whatever the verdict
check: test rules
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	$(MAKE) --no-print-directory pending; exit $$status

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build

# crossing corners and stress runs, outside CI, recorded in doc/crossings.md
crossings:
	$(PYTHON) benches/crossings/run.py $(PART)

# two-tone IIP3 at 1 GHz at tt and ss_cold, outside CI, recorded in
# benches/linearity/results/two_tone.json
two_tone: layout
	$(PYTHON) benches/linearity/run.py

# datasheet curves from the last sign-off run, and the layout
plots: layout
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	$(PYTHON) doc/plots.py
	$(PYTHON) layout/plot_layout.py

# every bench and row on the schematic core, for comparison, outside CI
schematic:
	signoff sim $(CONFIG) $(BENCHES) --schematic --out build/signoff/lna_schematic
