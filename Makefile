PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
VENV := build/venv
CONFIG := signoff/armor_rail.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := power_up bias_start enable_start trim dropout stability noise psrr load_step load_reg iq shutdown

.PHONY: check test signoff characterise crossings layout layout-png model-params cosim trim-spread plots datasheet clean

check: test signoff trim-spread

COSIM := build/cosim/trim_cosim.vvp
PLOT_BENCHES := noise psrr stability load_step foldback enable_start vin_loss

$(VENV)/bin/pytest:
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir -q pytest matplotlib

test: $(VENV)/bin/pytest
	$(VENV)/bin/pytest -q tests

# every configuration runs whole, even after one fails
signoff: layout $(COSIM)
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

# the model's parameters at each corner, from the model bench's block benches; committed
model-params: layout
	@for corner in tt slow fast; do \
	  signoff sim $(CONFIG) model --corner $$corner || exit 1; \
	  cp build/signoff/armor_rail.sim.model/spec/model/$$corner/model_params.svh model/params/$$corner.svh || exit 1; \
	done

# the tester that the d_cosim trim run loads into ngspice
cosim: $(COSIM)

$(COSIM): tester/cosim_top.sv tester/trim_tester.sv rtl/trim_solver.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

# the tester task on the model, 500 offset draws at each corner
trim-spread:
	$(PYTHON) scripts/trim_spread.py --out build/trim_spread

# the datasheet's curves at tt; committed
plots: layout $(VENV)/bin/pytest
	@for bench in $(PLOT_BENCHES); do \
	  signoff sim $(CONFIG) $$bench --corner tt || exit 1; \
	done
	$(VENV)/bin/python scripts/plots.py

# generated from the last whole sign-off run and the trim spread; committed
datasheet: $(VENV)/bin/pytest
	$(VENV)/bin/python scripts/datasheet.py

# the drawn core and limiter, built here and never committed
layout:
	mkdir -p build/layout
	$(PYTHON_EXE) layout/ar_core.py build/layout/ar_core.gds
	$(PYTHON_EXE) layout/ar_limit.py build/layout/ar_limit.gds

layout-png: layout
	$(PYTHON_EXE) layout/render.py build/layout/ar_core.gds doc/ar_core_layout.png
	$(PYTHON_EXE) layout/render.py build/layout/ar_limit.gds doc/ar_limit_layout.png

clean:
	rm -rf build
