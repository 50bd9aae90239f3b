# Benches, tests and sign-off of the 2.4 GHz up-conversion mixer

CORNER ?= tt
SIGNOFF ?= signoff
CONFIG := signoff/mixer.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BLOCKS := $(basename $(notdir $(wildcard benches/blocks/*.sp)))
# every drawn block, from its script in layout/ (draw.tcl holds their primitives)
LAYOUT_CELLS := $(filter-out draw,$(basename $(notdir $(wildcard layout/*.tcl))))
LAYOUTS := $(LAYOUT_CELLS:%=build/layout/%.gds)

# crossings of the supply and temperature ranges, and passives against transistors
CROSSINGS := ss_cold+vdd=1.98 ff_cold+vdd=1.62+temp=125 ss_hot+res=low+cap=low ff_cold+res=high+cap=high
# longest benches first, so that make -j ends sooner
CROSSING_BENCHES := bias core lo_buffer tank
CROSSING_RUNS := $(foreach bench,$(CROSSING_BENCHES),$(foreach index,$(shell seq $(words $(CROSSINGS))),crossing-$(bench)-$(index)))

.PHONY: all model test measure-test signoff layout figures tran tran-samples p1db pd wake lp model-cg model-offset records conditions lo-start blocks $(addprefix block-,$(BLOCKS)) crossings $(CROSSING_RUNS) clean

all: model test

# Every bench of the mixer simulates the drawn core's extraction, so each
# target below builds the layout first.

# main job: the whole mixer at one corner, without mismatch
tran: layout
	$(SIGNOFF) sim $(CONFIG) mixer_tran --corner $(CORNER) --samples 0

# the same with the 30 mismatch samples at tt
tran-samples: layout
	$(SIGNOFF) sim $(CONFIG) mixer_tran --corner tt

# MODE=lp compresses the low-current mode
p1db: layout
	$(SIGNOFF) sim $(CONFIG) mixer_p1db --corner $(CORNER) --samples 0 $(if $(filter lp,$(MODE)),--at lp_mode=1)

# the modes: power-down current, wake-up and low current
pd wake lp: layout
	$(SIGNOFF) sim $(CONFIG) mixer_$@ --corner $(CORNER) --samples 0

# the model's fit and its comparison with the transistors at one corner, in
# each mode
model-cg: layout
	$(SIGNOFF) sim $(CONFIG) model_cg model_cg_lp --corner $(CORNER) --samples 0

# the model's transconductor offset alone
model-offset: layout
	$(SIGNOFF) sim $(CONFIG) model_offset --corner $(CORNER) --samples 0

# compression and leakage records of the model at every corner, outside CI
CORNERS := tt ss_hot ss_cold ff_cold
FITS := build/signoff/model_fits/spec

# sim ends non-zero when a model_cg row misses, and the records still come
# from its fits; records.tcl fails on any corner or mode whose fit is missing
records: model layout
	-$(SIGNOFF) sim $(CONFIG) model_cg model_cg_lp --samples 0 --out build/signoff/model_fits
	tclsh scripts/records.tcl $(FITS)/model_cg $(FITS)/model_cg_lp build/records $(CORNERS)

# LO duty, LO edge and IF common mode, one at a time about the nominal point,
# and the duty's two ends with 125 ps edges (100 ps 10 to 90 %), on the whole
# mixer at every corner, outside CI (make -j4 conditions)
# Fewer corners go in their own file, for example
# make -j3 conditions CONDITION_CORNERS=ff_cold CONDITIONS_CSV=build/records/conditions_ff_cold.csv
# A point moving two conditions names both, each with its value.
CONDITION_CORNERS ?= $(CORNERS)
CONDITIONS_CSV ?= build/records/conditions.csv
CONDITION_POINTS := nominal $(addprefix if_cm-,1.0 1.1 1.3 1.4) $(addprefix lo_edge-,125p 187.5p) \
	$(addprefix lo_duty-,0.45 0.46 0.47 0.48 0.49 0.51 0.52 0.53 0.54 0.55) \
	$(addsuffix -lo_edge-125p,$(addprefix lo_duty-,0.45 0.55))
CONDITION_RUNS := $(foreach corner,$(CONDITION_CORNERS),$(foreach point,$(CONDITION_POINTS),condition-$(corner)-$(point)))
CONDITION_DIR := build/records/conditions
CONDITION_RECORDS := $(foreach corner,$(CONDITION_CORNERS),$(foreach point,$(CONDITION_POINTS),$(CONDITION_DIR)/$(corner)/$(point).row))
.PHONY: $(CONDITION_RUNS)

# A run that crashes leaves a failed record and lets the others go on; the
# collection fails at the end if any record is failed or missing.
conditions: $(CONDITION_RUNS)
	tclsh scripts/conditions.tcl collect $(CONDITIONS_CSV) $(CONDITION_RECORDS)

$(CONDITION_RUNS): condition-%: layout
	@SIGNOFF='$(SIGNOFF)' tclsh scripts/conditions.tcl run $(CONDITION_DIR) $(subst -, ,$*)

# The LO started while enabled, from each of its resting states, en falling
# before the LO stops, and the LO stopping 15 ns before en falls, at every
# corner, outside CI (make -j2 lo-start). No row reads them, since the
# datasheet's LO sequence forbids the first. The worst start is drawn into
# doc/lo_start.png.
LO_START_RUNS := $(foreach corner,$(CORNERS),$(foreach rest,0 1,lo-start-$(corner)-$(rest)))
LO_STOP_RUNS := $(addprefix lo-stop-,$(CORNERS))
LO_STOP_FIRST_RUNS := $(addprefix lo-stop-first-,$(CORNERS))
.PHONY: $(LO_START_RUNS) $(LO_STOP_RUNS) $(LO_STOP_FIRST_RUNS)

lo-start: $(LO_START_RUNS) $(LO_STOP_RUNS) $(LO_STOP_FIRST_RUNS)
	python3 scripts/lo_start_plot.py build/signoff/lo_start doc/lo_start.png

$(LO_START_RUNS): lo-start-%: layout
	$(SIGNOFF) sim $(CONFIG) mixer_lo_start --corner $(word 1,$(subst -, ,$*)) --samples 0 -j 1 \
	  --at lo_rest=$(word 2,$(subst -, ,$*)) --out build/signoff/lo_start/$*

$(LO_STOP_RUNS): lo-stop-%: layout
	$(SIGNOFF) sim $(CONFIG) mixer_lo_stop --corner $* --samples 0 -j 1 --out build/signoff/lo_stop/$*

$(LO_STOP_FIRST_RUNS): lo-stop-first-%: layout
	$(SIGNOFF) sim $(CONFIG) mixer_lo_stop --corner $* --samples 0 -j 1 --at lo_cycles=48 --at en_fall=35n \
	  --out build/signoff/lo_stop_first/$*

# Largest time step and settling of the transient window (benches/mixer_window.sp)
# against the 2 ps and 60 ns reference, outside CI (make -j3 step-compare)
# mixer_tran runs at the three outer corners and, in one job, at tt with its
# first STEP_SAMPLES mismatch samples, and mixer_lp at every corner for the
# candidates in STEP_LP. A candidate is STEP-SETTLE, and 2p-60n is the baseline.
STEP_STEPS ?= 2p 3p 5p
STEP_SETTLES ?= 60n 40n 30n
STEP_CANDIDATES := $(foreach step,$(STEP_STEPS),$(foreach settle,$(STEP_SETTLES),$(step)-$(settle)))
STEP_LP ?= $(STEP_CANDIDATES)
STEP_SAMPLES ?= 5
STEP_CSV ?= build/records/step_compare.csv
STEP_DIR := build/records/step
STEP_RECORDS := $(foreach candidate,$(STEP_CANDIDATES),$(STEP_DIR)/mixer_tran/samples/$(candidate).log \
	$(foreach corner,ss_hot ss_cold ff_cold,$(STEP_DIR)/mixer_tran/$(corner)/$(candidate).log)) \
	$(foreach candidate,$(STEP_LP),$(foreach corner,$(CORNERS),$(STEP_DIR)/mixer_lp/$(corner)/$(candidate).log))
.PHONY: step-compare step-runs

step-compare: step-runs
	tclsh scripts/step_compare.tcl collect $(STEP_CSV) signoff/mixer.limits.toml signoff/mixer.toml -- $(STEP_RECORDS:.log=)

step-runs: $(STEP_RECORDS)

NGSPICE_REAL := $(shell command -v ngspice)

$(STEP_DIR)/shim/ngspice: scripts/ngspice_timed.sh
	@mkdir -p $(dir $@)
	ln -sf $(CURDIR)/$< $@

# ngspice runs through scripts/ngspice_timed.sh, which leaves its processor time
# beside each deck. The log is moved into place only when signoff has finished,
# so an interrupted run is run again. A row that misses ends signoff non-zero,
# and the collection judges the run from its own files.
$(STEP_DIR)/%.log: $(LAYOUTS) $(STEP_DIR)/shim/ngspice benches/mixer_window.sp
	@set -- $(subst /, ,$*); bench=$$1; corner=$$2; samples=0; \
	[ $$corner = samples ] && { corner=tt; samples=$(STEP_SAMPLES); }; \
	set -- $(subst -, ,$(notdir $*)); \
	mkdir -p $(dir $@); echo "step: $$bench $$corner, $$samples samples, step $$1, settle $$2"; \
	PATH=$(CURDIR)/$(STEP_DIR)/shim:$$PATH NGSPICE_REAL=$(NGSPICE_REAL) \
	$(SIGNOFF) sim $(CONFIG) $$bench --corner $$corner --samples $$samples -j 1 \
	  --at tran_step=$$1 --at tran_settle=$$2 --out $(STEP_DIR)/$* > $@.part 2>&1; \
	echo "exit $$?" >> $@.part; mv $@.part $@

# Verilog-A model
model: build/model/mixer.osdi

build/model/mixer.osdi: model/mixer.va
	@mkdir -p build/model
	openvaf $< -o $@

# own tests, then the whole sign-off, both run whatever the first gives
test:
	@status=0; $(MAKE) --no-print-directory measure-test || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; exit $$status

measure-test:
	@status=0; for test in tests/all.tcl tests/model_fit.tcl tests/core_coupling.tcl tests/step_compare.tcl; do \
	  tclsh $$test || status=1; done; exit $$status

# every configuration, whole, side by side, so that the small ones finish
# while the mixer's runs; SIGNOFF OPEN exits 0, FAIL and ERROR do not
SIGNOFF_RUNS := $(addprefix signoff-,$(basename $(notdir $(CONFIGS))))
.PHONY: $(SIGNOFF_RUNS)

signoff: layout model
	@$(MAKE) --no-print-directory -k -j$(words $(CONFIGS)) --output-sync=target $(SIGNOFF_RUNS)

$(SIGNOFF_RUNS): signoff-%:
	$(SIGNOFF) run signoff/$*.toml

# block benches, plain ngspice on one thread
blocks: $(addprefix block-,$(BLOCKS))

# DRAWN names the blocks whose extractions a block bench runs on, in place of
# their schematics (DRAWN=lo_buffer); CORE=extracted is DRAWN=mixer_core
CORE ?= schematic
DRAWN ?= $(if $(filter extracted,$(CORE)),mixer_core)
RUN = build/blocks/$*/$(CORNER)$(foreach cell,$(DRAWN),-$(cell))
BENCH_INCLUDES = $(foreach cell,$(DRAWN),-e 's|\.\./\.\./netlist/$(cell)\.sp|$(CURDIR)/build/extracted/$(cell).spice|') -e '/^\.include/s|\.\./\.\./|$(CURDIR)/|'

$(addprefix block-,$(BLOCKS)): block-%: $(DRAWN:%=build/extracted/%.spice)
	@mkdir -p $(RUN)
	printf 'set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n' > $(RUN)/.spiceinit
	sed $(BENCH_INCLUDES) benches/blocks/$*.sp > $(RUN)/bench.sp
	{ echo "* $* at $(CORNER), drawn: $(or $(DRAWN),none)"; tclsh scripts/corner.tcl $(CORNER); \
	  echo ".include bench.sp"; echo ".end"; } > $(RUN)/run.sp
	cd $(RUN) && ngspice -b run.sp > run.log 2>&1 || { tail -20 run.log; exit 1; }
	@grep -E '^[a-z_0-9]+ = ' $(RUN)/run.log
	@! grep -E '^[a-z_0-9]+ = *$$' $(RUN)/run.log || { echo "$*: a figure has no value (failed measure)"; exit 1; }
	@! grep -E '^measure\.tcl: ' $(RUN)/run.log || { echo "$*: the spectral measurement failed"; exit 1; }

# drawn blocks, from the kit's device generators
# A script that stops on an error leaves Magic reading its empty input, which
# exits 0, so the build judges itself by the GDS it finds, the old one removed.
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl layout/draw.tcl
	@mkdir -p build/layout
	@rm -f $@
	cd build/layout && $(MAGIC) $(CURDIR)/$< < /dev/null > $*.log 2>&1 || { tail -20 $*.log; exit 1; }
	@test -s $@ || { echo "layout: Magic wrote no $@"; tail -20 build/layout/$*.log; exit 1; }

# pictures for doc/, outside CI
# The curves read the last whole sign-off (build/signoff/mixer), or SPEC, a
# folder laid out as its spec/ with the runs of signoff sim, and build/records
# (make records, make -j3 conditions).
SPEC ?= build/signoff/mixer/spec
PYTHON_EXE ?= python3

figures: $(LAYOUTS)
	$(PYTHON_EXE) scripts/layout_png.py build/layout/mixer_core.gds doc/mixer_core_layout.png 640 720
	$(PYTHON_EXE) scripts/layout_png.py build/layout/mixer_core.gds doc/quad_crossing.png 800 480 -17 153.5 17 168.5
	$(PYTHON_EXE) scripts/layout_png.py build/layout/lo_buffer.gds doc/lo_buffer_layout.png 600 690
	$(PYTHON_EXE) scripts/layout_png.py build/layout/bias.gds doc/bias_layout.png 460 600
	python3 scripts/datasheet_plots.py $(SPEC) build/records/records.csv doc
	python3 scripts/conditions_plot.py build/records/conditions.csv doc

# each drawn block's extraction, from its own configuration (the core's is core.toml)
build/extracted/%.spice: build/layout/%.gds $(wildcard netlist/*.sp)
	$(SIGNOFF) extract signoff/$(patsubst mixer_%,%,$*).toml $*

# each block's shortest bench at every crossing, outside CI (make -j3 crossings)
crossings: $(CROSSING_RUNS)

# A target name cannot hold '=', so a run is named by its crossing's place in the list.
# The LO buffer runs on its own extraction, and the tank on the core's, whose
# drains set its node capacitance.
# Each run prints its figures in one piece to keep parallel output readable.
$(CROSSING_RUNS): crossing-%: build/extracted/mixer_core.spice build/extracted/lo_buffer.spice
	@bench=$(firstword $(subst -, ,$*)); corner='$(word $(lastword $(subst -, ,$*)),$(CROSSINGS))'; \
	drawn=; [ $$bench = tank ] && drawn=mixer_core; [ $$bench = lo_buffer ] && drawn=lo_buffer; \
	output=$$($(MAKE) -s --no-print-directory block-$$bench CORNER=$$corner DRAWN=$$drawn 2>&1); status=$$?; \
	printf '== %s at %s\n%s\n' $$bench $$corner "$$output"; exit $$status

clean:
	rm -rf build
