# CACE
CACE_VERSION := 2.13.0
CACE_VENV := $(BUILD)/cace-venv
CACE_STAMP := $(CACE_VENV)/cace-$(CACE_VERSION).stamp
CACE := $(CACE_VENV)/bin/cace
CACE_OUT := $(BUILD)/cace
CACE_JOBS ?= 1
CACE_BENCHES := $(patsubst cace/templates/%.spice,%,$(wildcard cace/templates/tb_*.spice))
CACE_TEMPLATES := $(CACE_BENCHES:%=$(CACE_OUT)/templates/%.sch)
CACE_RCX := $(CACE_OUT)/netlist/rcx/latch_osc.spice

.PHONY: cace-venv cace-templates cace-rcx cace-clock cace-corners cace-spread \
	cace-tempco cace-supply cace-iref cace-trimcode cace-startup

cace-venv: $(CACE_STAMP)

# The stamp is made only after pip succeeds, so a failed install is retried.
$(CACE_STAMP):
	python3 -m venv $(CACE_VENV)
	$(CACE_VENV)/bin/python -m pip install --disable-pip-version-check \
		'cace==$(CACE_VERSION)'
	touch $@

# One ngspice thread a run: with the kit's own init file the startup and
# tempco benches had not finished after 500 s on two cores. Ten digits, as
# signoff prints them, so that the two can be compared in ppm. The file is
# made from the kit's at run time.
$(CACE_OUT)/spiceinit: $(PDK_ROOT)/$(PDK)/libs.tech/combined/spinit cace/cace.mk
	@mkdir -p $(@D)
	cat $< > $@
	echo 'set num_threads=1' >> $@
	echo 'set numdgt=10' >> $@

# TEMPLATES
cace-templates: $(CACE_TEMPLATES)

$(CACE_TEMPLATES): $(CACE_OUT)/templates/%.sch: xschem/%.sch cace/templates/%.spice squirl/cace.tcl
	$(SQUIRL) cace-template xschem/$*.sch cace/templates/$*.spice $@

# DUT NETLIST
# CACE's rcx source reads this file and extracts the layout again only
# where the file is older than build/layout/latch_osc.gds. The copy is
# made after make reduced, so CACE takes the netlist that signoff
# simulates and runs no extraction of its own for it.
cace-rcx: $(CACE_RCX)

$(CACE_RCX): $(REDUCED)
	@mkdir -p $(@D)
	cp $< $@

# RUNS
# The bench decks include $ROOT/xschem/spice/*.spice, and ngspice takes ROOT
# from the environment. CACE exits 0 when it cannot read the datasheet, so
# squirl cace-record counts a run only where every point wrote its figures.
# Each trial saves its outcome in doc/runs for the datasheet: CACE's
# figures where it ran, its ERROR lines where it failed.
CACE_RUN := COLUMNS=400 ROOT=$(CURDIR) PDK_ROOT=$(PDK_ROOT) PDK=$(PDK) $(CACE) cace/latch_osc.yaml \
	--source rcx --jobs $(CACE_JOBS) --no-progress-bar --no-plot --parameter

# clock_tt is the clock bench at tt, 27 C, 1.8 V (rows a, c and d),
# clock_corners the same at the five corners, and clock_spread row b over
# the five corners, three temperatures and three supplies. The other
# targets run the tempco, supply, iref, trimcode and startup benches at the
# five corners. The trimcode bench writes one row a code, 32 a run.
CACE_PARAMETER_clock := clock_tt
CACE_PARAMETER_corners := clock_corners
CACE_PARAMETER_spread := clock_spread
CACE_PARAMETER_tempco := tempco
CACE_PARAMETER_supply := supply_sweep
CACE_PARAMETER_iref := iref_sweep
CACE_PARAMETER_trimcode := trimcode_sweep
CACE_PARAMETER_startup := startup

CACE_LABEL_clock := freq Hz / duty / idd A / code
CACE_LABEL_corners := $(CACE_LABEL_clock)
CACE_LABEL_spread := $(CACE_LABEL_clock)
CACE_LABEL_tempco := tc / code / freq Hz at -40, 0, 27, 85, 125 C
CACE_LABEL_supply := freq Hz / idd A at 1.62, 1.71, 1.8, 1.89, 1.98 V / code
CACE_LABEL_iref := freq Hz at 1.9, 2.0, 2.1 uA / code
CACE_LABEL_trimcode := code / freq Hz
CACE_LABEL_startup := startup s / powerup_ok / release_ok

CACE_ROWS_trimcode := 32

# The tempco bench sets its own temperatures and the supply bench its own
# supplies, so CACE gives their runs no such condition.
CACE_CONDITIONS_tempco := corner,vdd
CACE_CONDITIONS_supply := corner,temperature

CACE_TARGETS := clock corners spread tempco supply iref trimcode startup

$(CACE_TARGETS:%=cace-%): cace-%: $(CACE_STAMP) $(CACE_OUT)/spiceinit $(CACE_TEMPLATES) $(CACE_RCX)
	rm -rf $(CACE_OUT)/runs
	@mkdir -p $(CACE_OUT) doc/runs
	started=$$(date -u '+%Y-%m-%d %H:%M UTC'); \
	TIMEFORMAT='cace $(CACE_PARAMETER_$*): %R s real, %U s user'; time \
		$(CACE_RUN) $(CACE_PARAMETER_$*) > $(CACE_OUT)/cace-$*.log 2>&1; status=$$?; \
	$(SQUIRL) cace-record "$$(ls -d $(CACE_OUT)/runs/RUN_*/parameters/$(CACE_PARAMETER_$*) | tail -n 1)" \
		--label '$(CACE_LABEL_$*)' --skip 1 --rows $(or $(CACE_ROWS_$*),1) \
		--conditions $(or $(CACE_CONDITIONS_$*),corner$(COMMA)temperature$(COMMA)vdd) --status $$status \
		--log $(CACE_OUT)/cace-$*.log --command 'make cace-$*$(if $(filter-out 1,$(CACE_JOBS)), CACE_JOBS=$(CACE_JOBS))' \
		--date "$$started" \
		--tool 'CACE $(CACE_VERSION), --source rcx (build/reduced/latch_osc.spice), --jobs $(CACE_JOBS)' \
		--out doc/runs/cace-$*.txt; \
	cat doc/runs/cace-$*.txt; grep -q '^outcome: ran$$' doc/runs/cace-$*.txt
