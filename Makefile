# ------------------------------------------------------------------------------
# Makefile
# Benches, tests and sign-off of the LNA macro
# ------------------------------------------------------------------------------

CONFIG  := signoff/lna.toml
CORNER  ?= tt
PYTHON  ?= python3
BENCHES := sparam noise ripple stability wake power_down

.PHONY: all setup $(BENCHES) test layout rules signoff check pending plots crossings clean

# main benches at one corner, figures printed
all: setup $(BENCHES)

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

$(BENCHES):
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
	signoff run $(CONFIG)

# what CI runs; the open items are printed whatever the verdict
check: test
	@status=0; signoff run $(CONFIG) || status=$$?; \
	$(MAKE) --no-print-directory pending; exit $$status

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build

# crossing corners and stress runs, outside CI, recorded in doc/crossings.md
crossings:
	$(PYTHON) benches/crossings/run.py $(PART)

# datasheet curves from the last sign-off run
plots:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	$(PYTHON) doc/plots.py
