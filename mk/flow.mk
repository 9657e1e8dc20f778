# OPENROAD FLOW OF THE SAR
# Builds under build/sar_flow from the flow in $(FLOW_HOME); NUM_CORES sets its threads.
.PHONY: sar-flow

sar-flow:
	$(PYTHON) scripts/sar_flow.py
