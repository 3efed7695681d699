# CACE
CACE_VERSION := 2.13.0
CACE_VENV := $(BUILD)/cace-venv
CACE_STAMP := $(CACE_VENV)/cace-$(CACE_VERSION).stamp
CACE := $(CACE_VENV)/bin/cace
CACE_OUT := $(BUILD)/cace

.PHONY: cace-venv cace-clock cace-spread

cace-venv: $(CACE_STAMP)

# The stamp is made only after pip succeeds, so a failed install is retried.
$(CACE_STAMP):
	python3 -m venv $(CACE_VENV)
	$(CACE_VENV)/bin/python -m pip install --disable-pip-version-check \
		'cace==$(CACE_VERSION)'
	touch $@

# One ngspice thread a run: with the kit's own init file the startup and
# tempco benches had not finished after 500 s on two cores. The file is
# made from the kit's at run time.
$(CACE_OUT)/spiceinit: $(PDK_ROOT)/$(PDK)/libs.tech/combined/spinit
	@mkdir -p $(@D)
	cat $< > $@
	echo 'set num_threads=1' >> $@

# The bench decks include $ROOT/xschem/spice/*.spice, and ngspice takes ROOT
# from the environment. CACE exits 0 when it cannot read the datasheet, so a
# run counts only with a summary.md. Each trial saves its outcome in
# doc/runs for the datasheet: CACE's figures where it ran, its ERROR lines
# where it failed.
CACE_RUN := COLUMNS=400 ROOT=$(CURDIR) PDK_ROOT=$(PDK_ROOT) PDK=$(PDK) $(CACE) cace/latch_osc.yaml \
	--source schematic --jobs 1 --no-progress-bar --no-plot --parameter

define cace_record
{ echo "# command: make $(1)"; \
	  echo "# date: $$(date -u '+%Y-%m-%d %H:%M UTC')"; \
	  echo "# tool: CACE $(CACE_VERSION)"; \
	  summary=$$(ls -d $(CACE_OUT)/runs/RUN_*/summary.md 2>/dev/null | tail -n 1); \
	  if [ $$status -eq 0 ] && [ -n "$$summary" ]; then echo "outcome: ran"; \
	  else echo "outcome: failed"; fi; \
	  for data in $(CACE_OUT)/runs/RUN_*/parameters/$(2)/run_*/*.data; do \
	    [ -f "$$data" ] && echo "result: $(3) = $$(cat $$data)"; done; \
	  grep -o 'ERROR .*' $(CACE_OUT)/$(1).log | sed 's/^ERROR *//; s/ \{2,\}/ /g; s/ *[a-z_]*\.py:[0-9]*$$//' \
	    | grep -v '^$$' | sort -u | sed 's/^/error: /'; \
	  true; } > doc/runs/$(1).txt.part && mv doc/runs/$(1).txt.part doc/runs/$(1).txt
endef

# clock_tt is the clock bench at tt, 27 C, 1.8 V (rows a, c and d), and
# clock_spread is row b over the five corners. The decks fix the tt models,
# so every other corner stops at the guard of cace/templates/corner.lib.
CACE_PARAMETER_clock := clock_tt
CACE_PARAMETER_spread := clock_spread

cace-clock cace-spread: cace-%: $(CACE_STAMP) $(CACE_OUT)/spiceinit $(BUILD)/netlist/tb_clock.spice
	rm -rf $(CACE_OUT)/runs
	@mkdir -p $(CACE_OUT) doc/runs
	TIMEFORMAT='cace $(CACE_PARAMETER_$*): %R s real, %U s user'; time \
		$(CACE_RUN) $(CACE_PARAMETER_$*) > $(CACE_OUT)/cace-$*.log 2>&1; status=$$?; \
		$(call cace_record,cace-$*,$(CACE_PARAMETER_$*),freq Hz / duty / idd A / code); \
		cat doc/runs/cace-$*.txt; test $$status -eq 0
