VIN ?= 0.4
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: convert check test signoff setup layout extract crossings plot sweep records datasheet

# modulator on transistors at tt for one DC input
convert: setup extract
	rm -rf build/convert
	signoff sim signoff/papmod.toml density --corner tt --at vin=$(VIN) -j 1 --out build/convert
	$(PYTHON) -m papmod.measure density build/convert/spec/density/tt_vin_*

check: extract test signoff

# int1 and its parts, drawn with klayout.db
layout: setup
	$(KLAYOUT_PYTHON) layout/int1.py build/layout

# Magic's extraction of int1 with each transistor's fingers merged, which the benches simulate
extract: layout
	signoff extract signoff/int1.toml int1
	$(PYTHON) -m papmod.reduce build/extracted/int1.spice build/extracted/int1_merged.spice

test: setup
	$(PYTHON) -m pytest -q tests

signoff: setup extract
	@set -e; for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config; \
	done

setup:
	@command -v ngspice >/dev/null || { apt-get update -qq && apt-get install -y -qq ngspice; }
	@command -v signoff >/dev/null || { echo "signoff is missing: the sign-off command must be installed" >&2; exit 1; }
	@command -v iverilog >/dev/null || { apt-get update -qq && apt-get install -y -qq iverilog; }
	@test -d "$(FLOW_HOME)" || { echo "FLOW_HOME does not name OpenROAD-flow-scripts" >&2; exit 1; }
	@$(PYTHON) -c "import pytest" 2>/dev/null || $(PYTHON) -m pip install --quiet pytest
	@$(PYTHON) -c "import numpy, scipy" 2>/dev/null || $(PYTHON) -m pip install --quiet numpy scipy
	@$(KLAYOUT_PYTHON) -c "import klayout.db" 2>/dev/null || $(KLAYOUT_PYTHON) -m pip install --quiet klayout

# block benches at the crossings of process, supply and temperature, outside CI
CROSSINGS := ss_hot_low:125 ff_hot_low:125 ss_cold_high:-40 ff_cold_high:-40 sf_cold_low:-40 \
	fs_cold_low:-40 ss_passives_low:-40 ff_passives_high:125
CROSSING_BENCHES := clkgen ota comp switches reset offset settling
JOBS ?= 4
crossings: setup extract
	rm -rf build/crossings
	@set -e; for entry in $(CROSSINGS); do \
		corner=$${entry%%:*}; temp=$${entry##*:}; \
		echo "== $$corner"; \
		signoff sim crossings/papmod.toml $(CROSSING_BENCHES) --corner $$corner --at temp=$$temp \
			--samples 0 -j $(JOBS) --out build/crossings/$$corner | grep '^row' || true; \
	done

# picture of the drawn int1 for the datasheet, committed
plot: layout
	$(KLAYOUT_PYTHON) layout/render.py build/layout/int1.gds doc/int1_layout.png

# SNDR of the model against input amplitude at both OSRs, outside CI; PARAMS names a parameter
# file (JSON) from a model run, else the ideal loop is swept
PARAMS ?=
sweep: setup
	$(PYTHON) -m model.sweep $(PARAMS) --out build/records/sweep.csv

# transistor and model records behind the datasheet's plots, outside CI: overload and recovery at
# tt, the settling step at ss, 1.62 V, 125 C, and the model's parameters at ff_hot
records: setup extract
	rm -rf build/records
	signoff sim records/papmod.toml overload --corner tt -j 1 --out build/records/overload
	signoff sim records/papmod.toml settling --corner ss_cold --at temp=125 --samples 0 -j 1 --out build/records/settling
	signoff sim records/papmod.toml model --corner ff_hot -j 1 --out build/records/model

# the datasheet's plots from the last signoff run (RUN), make records and make sweep
RUN ?= build/signoff/papmod
datasheet:
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) doc/plots.py $(RUN) build/records doc
