PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup rtl layout layout-plot sim figures test pytest signoff gmid clean

all: rtl layout

# PYTHON PACKAGES
setup: build/requirements.stamp

build/requirements.stamp: requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	mkdir -p build && touch $@

rtl:
	$(MAKE) -C rtl

# LAYOUT
layout:
	$(PYTHON_EXE) layout/lna_core.py build/layout/lna_core.gds

# The PNG is generated from the GDS and committed for the documents.
layout-plot: layout
	$(PYTHON_EXE) layout/plot_layout.py build/layout/lna_core.gds doc/figures/lna_core_layout.png

# TYPICAL RUN WITH FIGURES
sim: setup rtl layout
	$(SIGNOFF) sim signoff/hayloft.toml sparam --corner tt
	$(SIGNOFF) sim signoff/hayloft.toml system --corner tt
	$(SIGNOFF) sim signoff/hayloft.toml power --corner tt
	$(MAKE) figures

figures: setup
	$(PYTHON) scripts/plot_sparam.py build/signoff/hayloft.sim.sparam/spec/sparam/tt doc/figures

# CI
test: setup rtl layout pytest signoff

pytest: setup
	$(PYTHON) -m pytest -q

signoff:
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

# GENERATED TABLES
gmid:
	$(PYTHON) -m hayloft.gmid

clean:
	rm -rf build
