# clofold: benches, unit tests and sign-off
SIGNOFF ?= signoff
CONFIG := signoff/clofold.toml
CORNER ?= tt

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: sim unit test codes signoff bench clean linearity-full plots layout layout-png netlist crossings crossing-runs crossings-clk_gen sine-2mhz model model-short model-build logic flow

# Every target that simulates first builds the layouts that the configurations list (signoff reads
# every cell's layout when it loads a configuration, whichever bench runs).
LAYOUTS := build/cs_array.gds build/clk_gen.gds
# The model's Verilator build, made once before the sign-off: every run of the model benches (and
# the planted PH3 fault's reruns) uses it while its stamp is that of the sources (model/model.tcl)
MODEL_BUILD := build/model/obj_4_8/stamp

# the sine bench at one corner, with its figures
sim: $(LAYOUTS)
	$(SIGNOFF) sim $(CONFIG) sine --corner $(CORNER)

# any one bench: make bench BENCH=opamp CORNER=ss_cold
bench: $(LAYOUTS) $(MODEL_BUILD)
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# the control logic: its bench around the model and reset test, then its ORFS flow
logic: $(LAYOUTS)
	$(SIGNOFF) sim $(CONFIG) logic --corner tt
flow: $(LAYOUTS)
	$(SIGNOFF) sim $(CONFIG) flow --corner tt

# the unit tests of the measurement code, ending on 'N passed, N failed'
UNIT_TESTS := tclsh tests/all.tcl
unit:
	$(UNIT_TESTS)

# The unit tests run on the first short configuration's lane once that configuration has ended
# (they take one core, and the short configurations end before clofold's planted faults), so they
# add nothing to the wall time; with no short configuration they run first. The target fails if
# they or any configuration fail.
test: $(LAYOUTS) $(MODEL_BUILD)
	$(if $(SHORT_CONFIGS),@$(MAKE) --no-print-directory signoff AFTER_SHORT='$(UNIT_TESTS)',$(UNIT_TESTS) && $(MAKE) --no-print-directory signoff)

# Every configuration in signoff/ (the *.limits.toml files are included, not run), side by side.
# Every bench runs one simulation process at a time, so a configuration's -j is the number of
# simulations it runs at once, and at no time do the runs hold more simulations than the cores this
# process may use (nproc follows taskset). clofold's run has two parts: its rows, as many at once
# as its -j, then its planted faults, one core each (signoff gives each fault -j // faults cores,
# at least one), which leave the other cores idle. So where the cores outnumber clofold's faults
# by at least one a short configuration, clofold gets every core, and the short configurations wait
# until its faults begin (signoff makes build/signoff/clofold/faults then) or its run ends, and
# share the cores its faults leave, the remainder to the last: with 8 cores and 5 faults, clofold's
# rows run 8 at once, then clk_gen runs with -j 1 and cs_array with -j 2. With fewer cores, each
# short configuration gets one core from the
# start and clofold the rest.
# Each run's output goes to build/signoff-NAME.log and is printed when it ends; the target fails if
# any run fails.
NPROC := $(shell nproc)
SHORT_CONFIGS := $(filter-out $(CONFIG),$(CONFIGS))
MAIN_NAME := $(basename $(notdir $(CONFIG)))
# planted faults of clofold's configuration and the file it includes
MAIN_FAULTS := $(shell cat $(CONFIG) $(shell sed -n 's/^include *= *"\(.*\)"/\1/p' $(CONFIG)) | grep -c '^\[\[fault\]\]')
SPARE := $(shell echo $$(( $(NPROC) - $(MAIN_FAULTS) )))
# yes: the short configurations run beside clofold's faults
LATE := $(shell [ $(words $(SHORT_CONFIGS)) -ge 1 ] && [ $(SPARE) -ge $(words $(SHORT_CONFIGS)) ] && echo yes)
MAIN_JOBS := $(if $(LATE),$(NPROC),$(shell n=$$(( $(NPROC) - $(words $(SHORT_CONFIGS)) )); [ $$n -ge 1 ] && echo $$n || echo 1))
SHORT_JOBS := $(if $(LATE),$(shell echo $$(( $(SPARE) / $(words $(SHORT_CONFIGS)) ))),1)
# the cores left over go to the last short configuration (cs_array, the longest of them)
LAST_JOBS := $(if $(LATE),$(shell echo $$(( $(SHORT_JOBS) + $(SPARE) % $(words $(SHORT_CONFIGS)) ))),1)
jobs_of = $(if $(filter $(CONFIG),$(1)),$(MAIN_JOBS),$(if $(filter $(lastword $(SHORT_CONFIGS)),$(1)),$(LAST_JOBS),$(SHORT_JOBS)))
log_of = build/signoff-$(basename $(notdir $(1))).log
# a late lane waits for clofold's faults to begin, or for its run (pid $$mainpid) to end
wait_main = while [ ! -d build/signoff/$(MAIN_NAME)/faults ] && kill -0 $$mainpid 2>/dev/null; do sleep 10; done; \
	echo "$(1): started $$(( $$(date +%s) - begin )) s in, once $(MAIN_NAME)'s faults began or its run ended" > $(call log_of,$(1));
# one configuration in the background, its exit code and wall time at the end of its log
run_config = ( $(if $(2),$(call wait_main,$(1)),: > $(call log_of,$(1));) \
	start=$$(date +%s); $(SIGNOFF) run $(1) -j $(call jobs_of,$(1)) >> $(call log_of,$(1)) 2>&1; \
	code=$$?; echo "$(1): exit $$code after $$(( $$(date +%s) - start )) s" >> $(call log_of,$(1)); \
	$(if $(and $(AFTER_SHORT),$(filter $(1),$(firstword $(SHORT_CONFIGS)))),$(call after_short,$(1))) \
	exit $$code ) & \
	pids="$$pids $$!:$(call log_of,$(1))";
# AFTER_SHORT: a command run on the first short configuration's lane after it, its output added to
# that configuration's log; its failure fails the lane
after_short = start=$$(date +%s); echo >> $(call log_of,$(1)); echo "$(AFTER_SHORT):" >> $(call log_of,$(1)); \
	$(AFTER_SHORT) >> $(call log_of,$(1)) 2>&1 || code=1; \
	echo "$(AFTER_SHORT): ended after $$(( $$(date +%s) - start )) s, lane exit $$code" >> $(call log_of,$(1));

signoff: $(LAYOUTS) $(MODEL_BUILD)
	@mkdir -p build
	@echo "signoff: $(foreach c,$(CONFIG) $(SHORT_CONFIGS),$(c) with -j $(call jobs_of,$(c));) $(NPROC) cores$(if $(LATE),; the short configurations after clofold's rows)"
	@rm -rf build/signoff/$(MAIN_NAME)/faults; begin=$$(date +%s); pids=""; \
	$(call run_config,$(CONFIG)) mainpid=$$!; \
	$(foreach c,$(SHORT_CONFIGS),$(call run_config,$(c),$(LATE))) \
	status=0; \
	for pair in $$pids; do \
		wait $${pair%%:*} || status=1; \
		cat $${pair#*:}; echo; \
	done; \
	exit $$status

model-build: $(MODEL_BUILD)
$(MODEL_BUILD): model/record.sv model/clofold.sv model/model.tcl model/build.tcl
	tclsh model/build.tcl

# the drawn array, from the map of tcl/array_map.tcl, and the clock generator; the GDS stays in build/
layout: build/cs_array.gds build/clk_gen.gds

build/cs_array.gds: layout/cs_array.tcl layout/draw.tcl tcl/array_map.tcl
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && CS_ARRAY_GDS=../cs_array.gds $(MAGIC) ../../layout/cs_array.tcl > magic.log 2>&1 || { tail -20 magic.log; exit 1; }
	@grep "cs_array layout:" build/layout/magic.log

build/clk_gen.gds: layout/clk_gen.tcl layout/draw.tcl
	rm -rf build/layout-clk_gen && mkdir -p build/layout-clk_gen
	cd build/layout-clk_gen && CLK_GEN_GDS=../clk_gen.gds $(MAGIC) ../../layout/clk_gen.tcl > magic.log 2>&1 || { tail -20 magic.log; exit 1; }
	@grep "clk_gen layout:" build/layout-clk_gen/magic.log

# the committed pictures of the drawn array and clock generator
layout-png: layout
	klayout -zz -r doc/layout_png.py

# the array's netlist, generated from the same map
netlist:
	tclsh tcl/array_map.tcl

# the committed stimulus; benches refuse a stale copy
codes:
	tclsh benches/codes.tcl

clean:
	rm -rf build spec

# the full 256-code sweep at one corner, nominal devices; not part of CI
linearity-full: $(LAYOUTS)
	$(SIGNOFF) sim $(CONFIG) linearity_full --corner $(CORNER) --samples 0

# the 2 MHz record on transistors at one corner; not part of CI
sine-2mhz: $(LAYOUTS)
	$(SIGNOFF) sim $(CONFIG) sine_2mhz --corner $(CORNER)

# the model's long records at one corner (block runs and the model, no transistor record)
model: $(LAYOUTS) $(MODEL_BUILD)
	$(SIGNOFF) sim $(CONFIG) model --corner $(CORNER)

# the model's short record against the transistors at one corner
model-short: $(LAYOUTS) $(MODEL_BUILD)
	$(SIGNOFF) sim $(CONFIG) model_short --corner $(CORNER)

# README plots from the last `make sim` (needs gnuplot)
plots:
	tclsh doc/plots.tcl

# The crossings, outside CI: each block's shortest bench at each crossing corner of
# crossings/clofold.toml, two simulations at a time, then their table in doc/crossings.md.
# The trim is the tester's, at 27 C and 1.2 V, so at ss_hot and ff_cold it would repeat ss_cold
# and ff_hot (same process and passives) and is not run there.
CROSSINGS := ss_hot ff_cold sf fs ss_bcs ff_wcs
# bench by bench, the whole-macro bits run last
CROSS_BENCHES := opamp clock startup powerdown trim linearity bits
CROSS_RUNS := $(filter-out build/crossings/ss_hot/trim.log build/crossings/ff_cold/trim.log, \
	$(foreach b,$(CROSS_BENCHES),$(foreach c,$(CROSSINGS),build/crossings/$(c)/$(b).log)))
# mismatch samples a run: the clock and linearity rows have samples only
CROSS_SAMPLES_clock := 2
CROSS_SAMPLES_linearity := 2

crossings:
	$(MAKE) -j2 crossing-runs
	tclsh crossings/table.tcl $(CROSS_RUNS)

crossing-runs: $(CROSS_RUNS)

# The clock generator's benches alone (clock, powerdown) at the six crossings, for a commit that
# changes clk_gen only; their own table in doc/crossings.md. CROSS_JOBS simulations at a time.
CROSS_CLK_RUNS := $(foreach b,clock powerdown,$(foreach c,$(CROSSINGS),build/crossings/$(c)/$(b).log))
CROSS_JOBS ?= 2
crossings-clk_gen:
	$(MAKE) -j$(CROSS_JOBS) $(CROSS_CLK_RUNS)
	tclsh crossings/table.tcl --table clk_gen $(CROSS_CLK_RUNS)

# a run's exit code is kept in its log; the table marks a run that did not finish
build/crossings/%.log: | $(LAYOUTS)
	mkdir -p $(dir $@)
	$(SIGNOFF) sim crossings/clofold.toml $(notdir $*) --corner $(patsubst %/,%,$(dir $*)) \
		--samples $(or $(CROSS_SAMPLES_$(notdir $*)),0) -j 1 --out build/crossings/$* > $@.part 2>&1; \
		echo "exit code $$?" >> $@.part
	mv $@.part $@

# The datasheet's table and plots from the last `make signoff` (plots need gnuplot):
# make datasheet RUN="CI run of 6a46f2d"
RUN ?= run of $(shell git rev-parse --short HEAD)
.PHONY: datasheet
datasheet:
	tclsh doc/datasheet.tcl build/signoff/clofold/spec/values.csv "$(RUN)" build/signoff/cs_array/spec/values.csv "$(RUN)" build/signoff/clk_gen/spec/values.csv "$(RUN)"
	tclsh doc/datasheet_plots.tcl "$(RUN)" build/signoff/clofold/spec
