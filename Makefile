PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup rtl layout layout-plot sim figures sparam-corners datasheet-runs shutdown datasheet-figures datasheet-tables datasheet-power touchstone test pytest signoff gmid crossings flow iip3 noise-table clean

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
	$(PYTHON_EXE) layout/lna_bias.py build/layout/lna_bias.gds

# The PNG is generated from the GDS and committed for the documents.
layout-plot: layout
	$(PYTHON_EXE) layout/plot_layout.py build/layout/lna_core.gds doc/figures/lna_core_layout.png
	$(PYTHON_EXE) layout/plot_layout.py build/layout/lna_bias.gds doc/figures/lna_bias_layout.png

# TYPICAL RUN WITH FIGURES
# signoff sim exits non-zero when a row misses at tt, as nf_typical and the residual rows do, so
# every bench runs whatever its rows say, and sim_summary.py then lists the missed rows and fails
# only where a run gave no figures.
SIM_BENCHES := sparam system power
SIM_RUNS := build/sim

sim: setup rtl layout
	rm -rf $(SIM_RUNS)
	@for bench in $(SIM_BENCHES); do \
		$(SIGNOFF) sim signoff/hayloft.toml $$bench --corner tt --samples 0 --out $(SIM_RUNS)/$$bench \
			|| echo "sim: signoff sim $$bench reported a missed row or a failed run"; \
	done
	$(PYTHON) scripts/sim_summary.py $(SIM_RUNS) $(SIM_BENCHES)
	$(MAKE) figures

figures: setup
	$(PYTHON) scripts/plot_sparam.py $(SIM_RUNS)/sparam/spec/sparam/tt doc/figures "extracted core and bias"

# DATASHEET
# Extracted sparam, power and shutdown runs at the five corners and the wake-up run at tt, outside CI.
# signoff sim exits non-zero when a row misses at a corner that the row does not name
# (s22_typical or active_power away from tt), so a missed row is reported and the plots and
# the power table then read only the runs that finished.
FIVE_CORNERS := tt,ss_cold,ss_hot,ff_hot,ff_cold
DATASHEET_RUNS := build/datasheet
DATASHEET_JOBS ?= 5

sparam-corners: setup rtl layout
	rm -rf $(DATASHEET_RUNS)/sparam
	$(SIGNOFF) sim signoff/hayloft.toml sparam --corner $(FIVE_CORNERS) --samples 0 -j $(DATASHEET_JOBS) --out $(DATASHEET_RUNS)/sparam \
		|| echo "sparam-corners: signoff sim reported a missed row or a failed run"

datasheet-runs: sparam-corners
	rm -rf $(DATASHEET_RUNS)/system $(DATASHEET_RUNS)/power $(DATASHEET_RUNS)/shutdown
	$(SIGNOFF) sim signoff/hayloft.toml system --corner tt --samples 0 --out $(DATASHEET_RUNS)/system \
		|| echo "datasheet-runs: signoff sim reported a missed row or a failed run"
	$(SIGNOFF) sim signoff/hayloft.toml power --corner $(FIVE_CORNERS) --samples 0 -j 2 --out $(DATASHEET_RUNS)/power \
		|| echo "datasheet-runs: signoff sim reported a missed row or a failed run"
	$(MAKE) shutdown

# Time from EN low to a supply current under 5 uA. No row judges it, so it stays out of CI, and
# unlike the runs above it stops on a failed run, since it has no row to miss.
shutdown: setup rtl layout
	rm -rf $(DATASHEET_RUNS)/shutdown
	$(SIGNOFF) sim signoff/hayloft.toml shutdown --corner $(FIVE_CORNERS) --samples 0 -j 2 --out $(DATASHEET_RUNS)/shutdown

datasheet-figures: setup
	$(PYTHON) scripts/plot_datasheet.py sparam $(DATASHEET_RUNS)/sparam/spec/sparam doc/figures
	$(PYTHON) scripts/plot_datasheet.py wakeup $(DATASHEET_RUNS)/system/spec/system/tt doc/figures

# The characteristics tables come from the last whole `signoff run signoff/hayloft.toml`.
DATASHEET_RUN ?= signoff run signoff/hayloft.toml at commit $(shell git rev-parse --short HEAD)

datasheet-tables: setup
	$(PYTHON) scripts/datasheet_table.py build/signoff/hayloft/spec/values.csv "$(DATASHEET_RUN)" doc

# The power table comes from the power runs of datasheet-runs.
POWER_RUN ?= signoff sim signoff/hayloft.toml power --corner $(FIVE_CORNERS) --samples 0 at commit $(shell git rev-parse --short HEAD)

datasheet-power: setup
	$(PYTHON) scripts/datasheet_power.py $(DATASHEET_RUNS)/power/spec/power "$(POWER_RUN)" doc

# One .s2p for each corner in build/touchstone, from the extracted sparam runs.
touchstone: sparam-corners
	rm -rf build/touchstone
	$(PYTHON) scripts/touchstone.py $(DATASHEET_RUNS)/sparam/spec/sparam build/touchstone

# CI
test: setup rtl layout pytest signoff

pytest: setup
	$(PYTHON) -m pytest -q

signoff:
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

# CROSSINGS, OUTSIDE CI
CROSSINGS := crossings/hayloft_crossings.toml
CROSSING_CORNERS := ss_cold_high_supply,ff_hot_low_supply,ss_cold_rc_low,ff_hot_rc_high
SUPPLY_SPLITS := ss_cold_vdda_high,ss_cold_vddd_high,ff_hot_vdda_high,ff_hot_vddd_high
CROSSING_JOBS ?= 4

crossings: setup rtl layout
	rm -rf build/crossings
	@for bench in sparam startup por glitch powerdown; do \
		corners=$(CROSSING_CORNERS); \
		case $$bench in por|glitch) corners=$$corners,$(SUPPLY_SPLITS);; esac; \
		mkdir -p build/crossings/$$bench; \
		echo "== crossings $$bench"; \
		$(SIGNOFF) sim $(CROSSINGS) $$bench --corner $$corners --samples 0 -j $(CROSSING_JOBS) \
			--out build/crossings/$$bench/sim > build/crossings/$$bench/sim.log 2>&1 \
			|| echo "signoff sim exited with an error" > build/crossings/$$bench/failed; \
		grep "^$$bench " build/crossings/$$bench/sim.log || true; \
	done
	$(PYTHON) crossings/collect.py build/crossings

# STOCK OPENROAD FLOW ON THE SEQUENCER
flow: setup
	bash flow/run.sh build/flow

# LINEARITY, OUTSIDE CI
# The model bench gives each corner's netlists and parameters, and linearity.py then runs the
# whole amplifier into the datasheet's table: two tones 1, 5, 20 and 50 MHz apart at 2.4 GHz and 20 MHz apart at 0.915 GHz,
# and single-tone sweeps at 2.4 and 0.915 GHz for P1dB and the second harmonic. The sweeps alone
# also run at COMPRESSION_CORNERS.
IIP3_CORNERS := tt,ss_hot
COMPRESSION_CORNERS := ss_cold
IIP3_JOBS ?= 2
IIP3_RUNS := build/iip3

iip3: setup rtl layout
	rm -rf $(IIP3_RUNS)
	$(SIGNOFF) sim signoff/hayloft.toml model --corner $(IIP3_CORNERS),$(COMPRESSION_CORNERS) --samples 0 -j $(IIP3_JOBS) \
		--out $(IIP3_RUNS)/model || echo "iip3: signoff sim reported a missed row or a failed run"
	$(PYTHON) benches/model/linearity.py --jobs $(IIP3_JOBS) --compression-corners $(COMPRESSION_CORNERS) \
		doc/datasheet_linearity.rst $(IIP3_RUNS)/model/spec/model $(IIP3_CORNERS)

# NOISE BY DEVICE, OUTSIDE CI
# The sparam run at tt, split by device at 0.9 and 2.4 GHz into doc/noise_by_device.rst.
NOISE_RUNS := build/noise
NOISE_RUN ?= signoff sim signoff/hayloft.toml sparam --corner tt --samples 0 at commit $(shell git rev-parse --short HEAD)

noise-table: setup rtl layout
	rm -rf $(NOISE_RUNS)
	$(SIGNOFF) sim signoff/hayloft.toml sparam --corner tt --samples 0 --out $(NOISE_RUNS) \
		|| echo "noise-table: signoff sim reported a missed row or a failed run"
	$(PYTHON) scripts/noise_table.py $(NOISE_RUNS)/spec/sparam/tt "$(NOISE_RUN)" doc

# GENERATED TABLES
gmid:
	$(PYTHON) -m hayloft.gmid

clean:
	rm -rf build
