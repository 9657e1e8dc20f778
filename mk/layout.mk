# CORE LAYOUT
PYTHON_EXE ?= python3

LAYOUT_BUILD := build/layout
CORE_GDS     := $(LAYOUT_BUILD)/core.gds

.PHONY: layout layout-clean

layout: $(CORE_GDS)

$(CORE_GDS): layout/core.py scripts/gen_core_array.py
	$(PYTHON_EXE) layout/core.py

layout-clean:
	rm -rf $(LAYOUT_BUILD)
