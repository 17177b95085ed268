PYTHON ?= python3
VENV := build/venv
CONFIG := signoff/armor_rail.toml
BENCHES := power_up bias_start enable_start trim dropout stability noise psrr load_step load_reg iq shutdown

.PHONY: check test signoff characterise crossings clean

check: test signoff

$(VENV)/bin/pytest:
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir -q pytest

test: $(VENV)/bin/pytest
	$(VENV)/bin/pytest -q tests

signoff:
	cat signoff/pending
	signoff run $(CONFIG)

# typical-corner characterisation, one bench after another
characterise:
	@for bench in $(BENCHES); do \
	  signoff sim $(CONFIG) $$bench --corner tt || exit 1; \
	done

# crossings of the supply, temperature and process ranges, outside CI
crossings:
	signoff run characterisation/crossings.toml

clean:
	rm -rf build
