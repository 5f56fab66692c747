VIN ?= 0.4
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: convert check test signoff setup layout

# modulator on transistors at tt for one DC input
convert: setup
	rm -rf build/convert
	signoff sim signoff/papmod.toml density --corner tt --at vin=$(VIN) -j 1 --out build/convert
	$(PYTHON) -m papmod.measure density build/convert/spec/density/tt_vin_*

check: layout test signoff

# int1 and its parts, drawn with klayout.db
layout:
	$(KLAYOUT_PYTHON) layout/int1.py build/layout

test: setup
	$(PYTHON) -m pytest -q tests

signoff: setup layout
	@set -e; for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config; \
	done

setup:
	@command -v ngspice >/dev/null || { apt-get update -qq && apt-get install -y -qq ngspice; }
	@command -v signoff >/dev/null || { echo "signoff is missing: the sign-off command must be installed" >&2; exit 1; }
	@$(PYTHON) -c "import pytest" 2>/dev/null || $(PYTHON) -m pip install --quiet pytest
