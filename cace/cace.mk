# CACE 2.13.0 on latch_osc, included by the Makefile (needs BUILD, PDK_ROOT
# and PDK). The datasheet is cace/latch_osc.yaml and its templates are in
# cace/templates/; everything CACE writes goes to $(BUILD)/cace/.
#
#   make cace-venv    venv under $(BUILD)/cace-venv with cace==2.13.0 from PyPI
#   make cace-clock   the clock bench at tt, 27 C, 1.8 V (parameter clock_tt)

CACE_VERSION := 2.13.0
CACE_VENV := $(BUILD)/cace-venv
CACE_STAMP := $(CACE_VENV)/cace-$(CACE_VERSION).stamp
CACE := $(CACE_VENV)/bin/cace
CACE_OUT := $(BUILD)/cace

.PHONY: cace-venv cace-clock

cace-venv: $(CACE_STAMP)

# The stamp is made only after pip succeeds, so a failed install is retried.
$(CACE_STAMP):
	python3 -m venv $(CACE_VENV)
	$(CACE_VENV)/bin/python -m pip install --disable-pip-version-check \
		'cace==$(CACE_VERSION)'
	touch $@

# CACE runs from the project root (paths.root in the datasheet), writes its
# netlist of latch_osc to $(CACE_OUT)/netlist and the run to
# $(CACE_OUT)/runs/RUN_*. The template includes the bench netlist of make
# netlist, whose control lines include $ROOT/xschem/spice/*.spice: ngspice
# takes ROOT from the environment. CACE exits 0 when it cannot read the
# datasheet, so a run without summary.md fails here too.
cace-clock: $(CACE_STAMP) $(BUILD)/netlist/tb_clock.spice
	rm -rf $(CACE_OUT)/runs
	@mkdir -p $(CACE_OUT)
	TIMEFORMAT='cace clock_tt: %R s real, %U s user'; time \
		ROOT=$(CURDIR) PDK_ROOT=$(PDK_ROOT) PDK=$(PDK) $(CACE) cace/latch_osc.yaml \
		--source schematic --parameter clock_tt --jobs 1 --no-progress-bar --no-plot \
		2>&1 | tee $(CACE_OUT)/clock.log; test $${PIPESTATUS[0]} -eq 0
	@summary=$$(ls -d $(CACE_OUT)/runs/RUN_*/summary.md 2>/dev/null | tail -n 1); \
		if [ -z "$$summary" ]; then \
			echo "cace-clock: CACE wrote no summary.md (see $(CACE_OUT)/clock.log)"; exit 1; fi; \
		cat $(CACE_OUT)/runs/RUN_*/parameters/clock_tt/run_*/tb_clock_*.data
