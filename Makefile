PYTHON ?= python3
PYTHON_EXE ?= $(error PYTHON_EXE must name a Python with the klayout module)
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# The main job is the default goal, ahead of the included targets.
all: powerup

include mk/sar.mk
include mk/layout.mk
include mk/rules.mk
include mk/threshold.mk
include mk/flow.mk
include mk/model.mk

.PHONY: all deps powerup plots test pytest signoff clean spread tc-mismatch crossings sampling \
	res-split leakage powerup-mismatch restart

deps:
	@$(PYTHON) -c "import pytest, matplotlib" 2>/dev/null || $(PYTHON) -m pip install -q pytest matplotlib

# MAIN JOB
# The 10 us power-up at typical and 3.3 V only, and its plot under build/.
powerup: deps sar extracted
	$(SIGNOFF) sim signoff/hokan.toml powerup --corner tt --samples 0 --at vdd=3.3
	$(PYTHON) scripts/plots.py powerup --doc build

# DATASHEET PLOTS
# From the runs that a whole `make signoff` leaves in build/signoff.
plots: deps layout-picture
	$(PYTHON) scripts/plots.py all

# TESTS AND SIGN-OFF
test: pytest rules signoff

pytest: deps
	$(PYTHON) -m pytest -q tests

# RECORDED SWEEPS
# Too long for CI; each writes its table to doc/records/.
JOBS ?= 4

spread tc-mismatch crossings sampling res-split leakage powerup-mismatch restart: deps sar extracted
	$(PYTHON) -m hokan.records $@ --jobs $(JOBS)

# The configurations run side by side, each in its own build/signoff folder, and their
# logs are printed in turn once all have ended. The macro takes all cores but one, the
# crossings one; the core's checks take one more for their first two minutes.
SIGNOFF_LOGS := build/signoff-logs
SIGNOFF_CORES ?= $(shell nproc)

signoff: sar extracted
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/" >&2; exit 1; }
	@rm -rf $(SIGNOFF_LOGS) && mkdir -p $(SIGNOFF_LOGS)
	@for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		cores=1; [ $$name != hokan ] || cores=$$(( $(SIGNOFF_CORES) > 1 ? $(SIGNOFF_CORES) - 1 : 1 )); \
		( $(SIGNOFF) run $$config -j $$cores > $(SIGNOFF_LOGS)/$$name.log 2>&1; echo $$? > $(SIGNOFF_LOGS)/$$name.rc ) & \
	done; wait
	@status=0; for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		echo "== signoff run $$config"; \
		cat $(SIGNOFF_LOGS)/$$name.log; \
		test "$$(cat $(SIGNOFF_LOGS)/$$name.rc 2>/dev/null)" = 0 || status=1; \
	done; exit $$status

clean: sar-clean layout-clean
	rm -rf build
