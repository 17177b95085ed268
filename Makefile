PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
VENV := build/venv
CONFIG := signoff/armor_rail.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := power_up bias_start enable_start trim dropout stability noise psrr load_step load_reg iq shutdown

.PHONY: check test signoff characterise crossings layout layout-png clean

check: test signoff

$(VENV)/bin/pytest:
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir -q pytest

test: $(VENV)/bin/pytest
	$(VENV)/bin/pytest -q tests

# every configuration runs whole, even after one fails
signoff: layout
	cat signoff/pending
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# typical-corner characterisation, one bench after another
characterise: layout
	@for bench in $(BENCHES); do \
	  signoff sim $(CONFIG) $$bench --corner tt || exit 1; \
	done

# crossings of the supply, temperature and process ranges, outside CI
crossings:
	signoff run characterisation/crossings.toml

# the drawn core, built here and never committed
layout:
	mkdir -p build/layout
	$(PYTHON_EXE) layout/ar_core.py build/layout/ar_core.gds

layout-png: layout
	$(PYTHON_EXE) layout/render.py build/layout/ar_core.gds doc/ar_core_layout.png

clean:
	rm -rf build
