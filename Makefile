PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

include mk/sar.mk

.PHONY: all deps powerup plots test pytest signoff clean

all: powerup

deps:
	@$(PYTHON) -c "import pytest, matplotlib" 2>/dev/null || $(PYTHON) -m pip install -q pytest matplotlib

# MAIN JOB
powerup: deps sar
	$(SIGNOFF) sim signoff/hokan.toml powerup --corner tt
	$(PYTHON) scripts/plots.py powerup

plots: deps sar
	$(PYTHON) scripts/plots.py all

# TESTS AND SIGN-OFF
test: pytest signoff

pytest: deps
	$(PYTHON) -m pytest -q tests

signoff: sar
	@status=0; for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		$(SIGNOFF) run $$config || status=1; \
	done; exit $$status

clean: sar-clean
	rm -rf build
