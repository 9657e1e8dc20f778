# DECISION THRESHOLD OF THE CALIBRATION
PYTHON ?= python3
THRESHOLD_CORNERS ?= tt ss_cold ff_hot

.PHONY: threshold

threshold: sar
	$(PYTHON) scripts/threshold.py $(THRESHOLD_CORNERS)
