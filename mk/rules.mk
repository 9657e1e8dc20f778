# LAYOUT RULE CHECK
PYTHON ?= python3
PYTHON_EXE ?= python3
RULES_GDS ?= build/layout/core.gds

.PHONY: rules rules-test

rules:
	$(PYTHON_EXE) layout/rules.py $(RULES_GDS)

rules-test:
	$(PYTHON) -m pytest -q tests/test_rules.py
