SHELL := bash
PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
export PDK_ROOT

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
BUILD := build
SIZES := design/latch_osc.sizes.tcl
SQUIRL := tclsh squirl/squirl.tcl
PYTHON ?= $(or $(PYTHON_EXE),python3)

CELLS := latch_osc osc_core div2 bias_trim
BENCHES := tb_clock tb_fixed tb_lowv tb_tempco tb_startup tb_cold tb_supply tb_iref tb_trimcode tb_jitter
SCHEMATICS := $(wildcard xschem/*.sch xschem/*.sym)

# xschem exits 1 with no netlist where HOME has no .xschem folder, and runs
# started in the same second need the undo buffer in memory.
XSCHEM_TCL := set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem
XSCHEM := mkdir -p $(HOME)/.xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC)

.PHONY: all netlist layout signoff test clean size apply predict tcsweep check-prediction \
	trim mismatch mirrors

all: netlist layout signoff

# NETLISTS
netlist: $(CELLS:%=$(BUILD)/netlist/%.spice) $(BENCHES:%=$(BUILD)/netlist/%.spice)

$(CELLS:%=$(BUILD)/netlist/%.spice): $(BUILD)/netlist/%.spice: $(SCHEMATICS)
	@mkdir -p $(@D)
	$(XSCHEM) --tcl '$(XSCHEM_TCL); set top_is_subckt 1' -o $(@D) xschem/$*.sch
	@test -s $@

$(BENCHES:%=$(BUILD)/netlist/%.spice): $(BUILD)/netlist/%.spice: $(SCHEMATICS)
	@mkdir -p $(@D)
	$(XSCHEM) --tcl '$(XSCHEM_TCL)' -o $(@D) xschem/$*.sch
	@test -s $@

# LAYOUT
layout: $(BUILD)/layout/latch_osc.gds

$(BUILD)/layout/osc_core.gds: layout/osc_core.tcl $(SIZES)
	@mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/osc_core.tcl
	@test -s $@

# The generator of osc_core empties build/layout first, so div2 and
# bias_trim are drawn after it.
$(BUILD)/layout/div2.gds: layout/div2.tcl $(BUILD)/layout/osc_core.gds
	@mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/div2.tcl
	@test -s $@

$(BUILD)/layout/bias_trim.gds: layout/bias_trim.tcl layout/bias_trim_plan.tcl $(SIZES) $(BUILD)/layout/osc_core.gds
	@mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/bias_trim.tcl
	@test -s $@

$(BUILD)/layout/latch_osc.gds: layout/latch_osc.tcl $(BUILD)/layout/osc_core.gds $(BUILD)/layout/div2.gds \
		$(BUILD)/layout/bias_trim.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/latch_osc.tcl
	@test -s $@

# VIEWS
# The LEF abstract of the block from its layout, which signoff compares
# with the committed views/latch_osc.lef.
.PHONY: lef
lef: $(BUILD)/views/latch_osc.lef

$(BUILD)/views/latch_osc.lef: layout/latch_osc_lef.tcl $(BUILD)/layout/latch_osc.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/latch_osc_lef.tcl
	@test -s $@

# The pins of the block symbol against the ports of its netlist and the
# pins of the committed LEF.
.PHONY: check-views
check-views: $(BUILD)/netlist/latch_osc.spice
	$(SQUIRL) views xschem/latch_osc.sym $< views/latch_osc.lef

# The p-tap ring round the block and the n-well ring round bias_trim.
.PHONY: guard-ring
guard-ring: $(BUILD)/layout/latch_osc.gds
	$(PYTHON) layout/check_guard_ring.py $<

# EXTRACTED CELLS
# Each drawn cell's extraction (capacitance only) serves Squirl's sizing
# loop and the characterisation, which splice them into the schematic of
# latch_osc. The extraction lists the 372 mirror fingers of bias_trim one
# by one, which makes a bench point five times slower, so splice merges
# its parallel fingers into one device each.
MIXED := $(BUILD)/mixed/latch_osc.spice
SPACE := $(subst ,, )
COMMA := ,
DRAWN := osc_core div2 bias_trim

$(DRAWN:%=$(BUILD)/extracted/%.spice): $(BUILD)/extracted/%.spice: $(BUILD)/layout/%.gds $(BUILD)/netlist/%.spice
	signoff extract signoff/latch_osc.toml $*
	@test -s $@

$(MIXED): $(BUILD)/netlist/latch_osc.spice $(DRAWN:%=$(BUILD)/extracted/%.spice)
	$(SQUIRL) splice $(if $(filter bias_trim,$(DRAWN)),--merge bias_trim) $^ $@

.PHONY: mixed
mixed: $(MIXED)

# SIGNED-OFF NETLIST
# signoff simulates latch_osc from build/reduced/latch_osc.spice, Magic's
# RC extraction of the whole block as signoff's pex writes it, reduced by
# squirl reduce. Its pex is run with the reduced netlist taken away
# (-D reduced=), because only then does it write Magic's own netlist. It
# does so for a layout that fails LVS too, which tests/open_drain.test uses.
REDUCED := $(BUILD)/reduced/latch_osc.spice
PEX_NETLIST := $(BUILD)/signoff/latch_osc/netlists/latch_osc.spice

$(REDUCED): $(BUILD)/layout/latch_osc.gds $(BUILD)/netlist/latch_osc.spice
	@mkdir -p $(@D)
	signoff run signoff/latch_osc.toml --only pex -D reduced=
	$(SQUIRL) reduce $(PEX_NETLIST) $@

.PHONY: reduced
reduced: $(REDUCED)

# The footprint of the mirror fingers, from the kit's generator, against
# row f before the bias block is laid out.
.PHONY: mirror-area
mirror-area:
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/mirror_area.tcl

# The drawn area of one finger over a grid of W and L, from the kit's
# generator, which Squirl's mirror sizing reads for the drawn area it bounds.
.PHONY: finger-area
finger-area:
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/finger_area.tcl

# SIZING
# Squirl sizes the block from simulation and writes the sizes file, which
# apply copies into the schematics and the layout generator reads.
size: $(BUILD)/netlist/latch_osc.spice
	$(SQUIRL) size

trim: $(BUILD)/netlist/latch_osc.spice
	$(SQUIRL) trim

mismatch: $(BUILD)/netlist/latch_osc.spice
	$(SQUIRL) mismatch

mirrors: $(BUILD)/netlist/latch_osc.spice
	$(SQUIRL) mirrors

apply:
	$(SQUIRL) apply

predict: $(BUILD)/netlist/latch_osc.spice
	$(SQUIRL) predict

tcsweep: $(BUILD)/netlist/latch_osc.spice
	$(SQUIRL) tcsweep

check-prediction: netlist
	$(SQUIRL) check

# VERILOG MODEL
# The behavioural model is generated from the characterised trim codes, the
# clock run and the sign-off start-up figure. views/latch_osc.v is the
# committed copy, which signoff compares with the one built here.
MODEL := $(BUILD)/views/latch_osc.v
MODEL_SOURCES := views/latch_osc_model.tcl doc/runs/trimcodes.txt doc/runs/clock.txt \
	tests/fixtures/signoff_run/spec/values.csv

$(MODEL): $(MODEL_SOURCES)
	@mkdir -p $(@D)
	tclsh views/latch_osc_model.tcl $@

.PHONY: model test-verilog model-check
model: $(MODEL)

test-verilog:
	TIMEFORMAT='verilog bench: %R s real, %U s user'; \
		time tclsh tests/verilog/bench.tcl views/latch_osc.v

# The fixed bench at one code other than the typical one, on the netlist
# that signoff simulates, against the model's period at that code. The
# deck and the configuration are copies that differ only in the code and
# the deck's path. Saved in doc/runs/model_check.txt. Not run in CI.
CHECK_CODE := 8
CHECK := $(BUILD)/model_check
CHECK_COMMAND := signoff sim $(CHECK)/latch_osc.toml fixed --corner tt --samples 0 -j 1 --out $(CHECK)/sim

model-check: netlist layout reduced
	@mkdir -p $(CHECK)
	sed 's/^let run_code = [0-9]*$$/let run_code = $(CHECK_CODE)/' $(BUILD)/netlist/tb_fixed.spice \
		> $(CHECK)/tb_fixed.spice
	test "$$(grep -c '^let run_code = $(CHECK_CODE)$$' $(CHECK)/tb_fixed.spice)" = 1
	sed 's#^deck = "$(BUILD)/netlist/tb_fixed.spice"$$#deck = "$(CHECK)/tb_fixed.spice"#' \
		signoff/latch_osc.toml > $(CHECK)/latch_osc.toml
	grep -q '^deck = "$(CHECK)/tb_fixed.spice"$$' $(CHECK)/latch_osc.toml
	$(CHECK_COMMAND)
	tclsh views/latch_osc_check.tcl save $(CHECK)/sim/spec/fixed/tt/run.log views/latch_osc.v \
		doc/runs/model_check.txt "make model-check ($(CHECK_COMMAND), the fixed deck at code $(CHECK_CODE))" \
		"$$(signoff --version) sim on build/reduced/latch_osc.spice, one ngspice thread; model period from views/latch_osc.v"

# SIGN-OFF
signoff: netlist layout reduced lef $(MODEL)
	signoff run signoff/latch_osc.toml

# CHARACTERISATION
CLOCK_FIGURES := --bench clock --expect freq_mhz,duty_pct,idd_ua,code

# The clock bench at tt with the extracted osc_core inside the schematic of
# latch_osc, while the rest of the block has no layout.
.PHONY: core-extracted
core-extracted: netlist $(BUILD)/extracted/osc_core.spice
	$(SQUIRL) run $(BUILD)/netlist/tb_clock.spice --include $(BUILD)/extracted/osc_core.spice $(CLOCK_FIGURES)

# The Tcl driver runs every characterisation bench in one pool of workers
# and saves the runs in doc/runs, which make datasheet reads together with
# signoff's tables. Not run in CI.
.PHONY: characterise jitter datasheet
characterise: netlist $(REDUCED)
	TIMEFORMAT='squirl characterise: %R s real, %U s user'; \
		time $(SQUIRL) characterise --core $(REDUCED)

jitter: netlist
	TIMEFORMAT='squirl characterise, jitter: %R s real, %U s user'; \
		time $(SQUIRL) characterise --benches jitter,jitter_floor

# After a sign-off run. The driver's clock at tt must agree with row a.
datasheet:
	$(SQUIRL) datasheet

# CACE
include cace/cace.mk

# YIELD
# 500 mismatch samples of the lowv bench at ss, 27 C, 1.62 V, seeds 1 to
# 500, so the first 40 are those of the sign-off run. Not run in CI.
.PHONY: yield500
YIELD_RUNS := $(BUILD)/signoff/latch_osc.sim.lowv/spec/lowv
yield500: netlist layout reduced
	TIMEFORMAT='signoff sim of 500 lowv samples: %R s real, %U s user'; \
		time signoff sim signoff/latch_osc.toml lowv --corner ss_1v62 --samples 500 --at datasheet=1
	$(SQUIRL) yield $(YIELD_RUNS) --samples 500 --save doc/runs/yield500.txt

# TRIM EXTREMES
# The rows trim_fast and trim_slow with 40 mismatch samples each in place
# of their 8, and their runs without mismatch. Not run in CI.
.PHONY: trim-extremes
TRIM_RUNS := $(BUILD)/signoff/latch_osc.sim.trim/spec/trim
trim-extremes: netlist layout reduced
	TIMEFORMAT='signoff sim of the trim extremes: %R s real, %U s user'; \
		time signoff sim signoff/latch_osc.toml trim --samples 40
	$(SQUIRL) extremes $(TRIM_RUNS) --samples 40 --save doc/runs/trim_extremes.txt

# COLD START
# The start_cold row with 400 mismatch samples at each of its points in
# place of its few. Not run in CI.
.PHONY: start-cold
COLD_SAMPLES := 400
COLD_RUNS := $(BUILD)/signoff/latch_osc.sim.cold/spec/cold
# signoff sim exits 1 where the row misses, and the tally is saved all the
# same; squirl cold then fails the target.
start-cold: netlist layout reduced
	status=0; TIMEFORMAT='signoff sim of the cold start: %R s real, %U s user'; \
		time signoff sim signoff/latch_osc.toml cold --samples $(COLD_SAMPLES) \
			--out $(BUILD)/signoff/latch_osc.sim.cold || status=$$?; \
		$(SQUIRL) cold $(COLD_RUNS) --samples $(COLD_SAMPLES) --save doc/runs/start_cold.txt && \
		test $$status -le 1

# CORNER CROSSINGS
# The clock and start-up benches on the reduced RC netlist at the crossings
# that the specification's ranges allow but the rows leave out, with the
# kit's passive corners from signoff/crossings.toml and the wiring scaled to
# the kit's resistor and capacitor corners. Each set is one signoff sim with
# two ngspice runs at a time. Not run in CI.
# signoff sim exits 1 wherever a row misses, and --corner puts rows a and c
# at every corner of the set, so its status is kept and squirl crossings
# judges the runs instead: a run without its figures, a log that reports
# an error, or a status above 1 fails the target.
CROSSINGS := $(BUILD)/crossings
CROSS_SIM := signoff sim signoff/crossings.toml clock startup --samples 0 -j 2
CROSS_SETS := cold hot skew passive sheets_high sheets_low cuts_high cuts_low sheets_high_ss
CROSS_KIT := $(PDK_ROOT)/$(PDK)/libs.tech/ngspice/r+c
CROSS_SHEETS := rl1,rm1,rm2,rm3,rm4
CROSS_CUTS := $(CROSS_SHEETS),rcl1,rcvia,rcvia2,rcvia3
CROSS_AT := --at temp=27 --at vdd=1.8

CROSS_cold := --corner ss --at temp=-40 --at vdd=1.62
CROSS_hot := --corner ff --at temp=125,150 --at vdd=1.62
CROSS_skew := --corner fs,sf --at temp=-40,150 --at vdd=1.62,1.98
CROSS_passive := --corner tt,tt_rc_high,tt_rc_low,ss,ss_rc_high,ss_rc_low,ff,ff_rc_high,ff_rc_low $(CROSS_AT)
CROSS_sheets_high := -D reduced=$(CROSSINGS)/sheets_high.spice --corner tt,ss,ff $(CROSS_AT)
CROSS_sheets_low := -D reduced=$(CROSSINGS)/sheets_low.spice --corner tt,ss,ff $(CROSS_AT)
CROSS_cuts_high := -D reduced=$(CROSSINGS)/cuts_high.spice --corner tt,ss,ff $(CROSS_AT)
CROSS_cuts_low := -D reduced=$(CROSSINGS)/cuts_low.spice --corner tt,ss,ff $(CROSS_AT)
# ss runs out of trim code with the high wiring at 27 C and 1.8 V, so it is
# run again at the corners of the temperature and supply ranges.
CROSS_sheets_high_ss := -D reduced=$(CROSSINGS)/sheets_high.spice --corner ss --at temp=-40,125 --at vdd=1.62,1.98

# The sets run one at a time, whatever -j make was given, to hold the study
# at two ngspice runs.
.PHONY: crossings
crossings:
	$(MAKE) -j1 $(CROSS_SETS:%=$(CROSSINGS)/%.done)
	$(SQUIRL) crossings $(CROSSINGS) --sets $(subst $(SPACE),$(COMMA),$(CROSS_SETS)) \
		--save doc/runs/crossings.txt --doc doc/crossings.md

# The scaled copies of the reduced netlist, every wire resistor by the
# largest (or least) ratio of the listed resistances and every wire
# capacitor by that of the kit's layer capacitances.
$(CROSSINGS)/sheets_%.spice: $(REDUCED) squirl/wiring.tcl
	@mkdir -p $(@D)
	$(SQUIRL) wiring $(REDUCED) $@ --side $* --resistances $(CROSS_SHEETS) \
		--typical $(CROSS_KIT)/res_typical__cap_typical.spice --corner $(CROSS_KIT)/res_$*__cap_$*.spice

$(CROSSINGS)/cuts_%.spice: $(REDUCED) squirl/wiring.tcl
	@mkdir -p $(@D)
	$(SQUIRL) wiring $(REDUCED) $@ --side $* --resistances $(CROSS_CUTS) \
		--typical $(CROSS_KIT)/res_typical__cap_typical.spice --corner $(CROSS_KIT)/res_$*__cap_$*.spice

WIRING_SETS := sheets_high sheets_low cuts_high cuts_low
$(foreach set,$(WIRING_SETS),$(eval $(CROSSINGS)/$(set).done: $(CROSSINGS)/$(set).spice))
$(CROSSINGS)/sheets_high_ss.done: $(CROSSINGS)/sheets_high.spice
$(CROSS_SETS:%=$(CROSSINGS)/%.done): $(CROSSINGS)/%.done: $(REDUCED) signoff/crossings.toml \
		$(BUILD)/netlist/tb_clock.spice $(BUILD)/netlist/tb_startup.spice
	@mkdir -p $(@D)
	@rm -f $@
	echo '$(CROSS_SIM) $(CROSS_$*) --out $(CROSSINGS)/$*' > $(CROSSINGS)/$*.command
	date -u '+%Y-%m-%d %H:%M UTC' > $(CROSSINGS)/$*.date
	TIMEFORMAT='%R %U'; { time $(CROSS_SIM) $(CROSS_$*) --out $(CROSSINGS)/$* \
		> $(CROSSINGS)/$*.log 2>&1 ; echo $$? > $(CROSSINGS)/$*.status ; } 2> $(CROSSINGS)/$*.time
	touch $@

# TESTS
# squirl times gives the wall time of every point of the sign-off run,
# which bounds each point's CPU time from above, one ngspice thread each.
# Tests that CI leaves out to end within 60 minutes on 2 cores: the
# quadrature check of the mismatch shares at 24 samples, the frequency TC
# across L, the rerun of squirl size against the committed sizes, and the
# dead-clock runs of the three characterisation sweeps.
.PHONY: test-long
test-long: netlist layout reduced
	tclsh tests/all.tcl -constraints longRun -file "bench_dead.test mismatch.test prediction.test" \
		-match "dead-* mismatch-5.2 prediction-2.1 prediction-3.1"
	tclsh tests/misses.tcl -constraints "listedMiss longRun" -file mismatch.test

test: netlist layout reduced lef guard-ring $(MODEL) test-verilog
	TIMEFORMAT='own tests: %R s real, %U s user'; \
		time tclsh tests/all.tcl
	tclsh tests/misses.tcl
	TIMEFORMAT='signoff run: %R s real, %U s user'; \
		time signoff run signoff/latch_osc.toml
	$(SQUIRL) times
	$(SQUIRL) datasheet
	@echo "Open items (signoff/pending):"
	@grep -v '^#' signoff/pending

clean:
	rm -rf $(BUILD)
