# LAYOUT RULE CHECK

RULES_GDS ?= build/layout/core.gds

.PHONY: rules rules-test

rules: layout
	$(PYTHON_EXE) layout/rules.py $(RULES_GDS)

rules-test:
	$(PYTHON) -m pytest -q tests/test_rules.py
