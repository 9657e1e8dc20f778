# MODEL RECORDS
# Runs the model bench and the noise bench once at tt and writes doc/records/model.md
# (spread over many draws, offset and quantisation over every code, noise spectrum).
.PHONY: model-records

model-records: deps sar extracted
	$(PYTHON) -m hokan.modelbench records --jobs $(if $(JOBS),$(JOBS),2)
