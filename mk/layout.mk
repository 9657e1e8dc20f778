# CORE LAYOUT

LAYOUT_BUILD := build/layout
CORE_GDS     := $(LAYOUT_BUILD)/core.gds

.PHONY: layout layout-clean

layout: $(CORE_GDS)

$(CORE_GDS): layout/core.py scripts/gen_core_array.py
	$(PYTHON_EXE) layout/core.py

layout-clean:
	rm -rf $(LAYOUT_BUILD)

# EXTRACTED CORE FOR THE MACRO BENCHES
# Magic's netlist with self-heating off on every npn13G2, as in the schematic (a unit
# dissipates under 1 uW, and the thermal nodes stall the solver), and without the
# dummies whose every terminal is on VSS, which carry nothing and cost a third of the
# run time.
CORE_EXTRACTED := $(LAYOUT_BUILD)/core_extracted.spice

.PHONY: extracted

extracted: $(CORE_EXTRACTED)

$(CORE_EXTRACTED): $(CORE_GDS) cells/core.spice cells/core_array.spice cells/core_res.spice
	$(SIGNOFF) extract signoff/core.toml core
	sed -E -e '/^X\S+ VSS VSS VSS VSS npn13g2 /Id' -e '/^X\S+ VSS VSS VSS rppd /Id' \
		-e 's/^(X\S+( \S+){4} npn13g2 .*)$$/\1 selft=0/I' build/extracted/core.spice > $@
	@test "$$(grep -ci ' npn13g2 .*selft=0' $@)" -eq 288 || { echo "$@: expected 288 npn13G2 with selft=0" >&2; exit 1; }

# PICTURE OF THE CORE
.PHONY: layout-picture

layout-picture: $(CORE_GDS)
	$(PYTHON_EXE) layout/picture.py $(CORE_GDS) doc/core_layout.png
