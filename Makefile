# Benches, tests and sign-off of the 2.4 GHz up-conversion mixer

CORNER ?= tt
SIGNOFF ?= signoff
CONFIG := signoff/mixer.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BLOCKS := $(basename $(notdir $(wildcard benches/blocks/*.sp)))

# crossings of the supply and temperature ranges, and passives against transistors
CROSSINGS := ss_cold+vdd=1.98 ff_cold+vdd=1.62+temp=125 ss_hot+res=low+cap=low ff_cold+res=high+cap=high
# longest benches first, so that make -j ends sooner
CROSSING_BENCHES := bias core lo_buffer tank
CROSSING_RUNS := $(foreach bench,$(CROSSING_BENCHES),$(foreach index,$(shell seq $(words $(CROSSINGS))),crossing-$(bench)-$(index)))

.PHONY: all test measure-test signoff tran p1db blocks $(addprefix block-,$(BLOCKS)) crossings $(CROSSING_RUNS) clean

all: test

# main job: the whole mixer at one corner
tran:
	$(SIGNOFF) sim $(CONFIG) mixer_tran --corner $(CORNER)

p1db:
	$(SIGNOFF) sim $(CONFIG) mixer_p1db --corner $(CORNER)

# own tests, then the whole sign-off, both run whatever the first gives
test:
	@status=0; $(MAKE) --no-print-directory measure-test || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; exit $$status

measure-test:
	tclsh tests/all.tcl

# every configuration, whole; SIGNOFF OPEN exits 0, FAIL and ERROR do not
signoff:
	@status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; exit $$status

# block benches, plain ngspice on one thread
blocks: $(addprefix block-,$(BLOCKS))

$(addprefix block-,$(BLOCKS)): block-%:
	@mkdir -p build/blocks/$*/$(CORNER)
	printf 'set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n' > build/blocks/$*/$(CORNER)/.spiceinit
	{ echo "* $* at $(CORNER)"; tclsh scripts/corner.tcl $(CORNER); \
	  echo ".include $(CURDIR)/benches/blocks/$*.sp"; echo ".end"; } > build/blocks/$*/$(CORNER)/run.sp
	cd build/blocks/$*/$(CORNER) && ngspice -b run.sp > run.log 2>&1 || { tail -20 run.log; exit 1; }
	@grep -E '^[a-z_0-9]+ = ' build/blocks/$*/$(CORNER)/run.log

# each block's shortest bench at every crossing, outside CI (make -j3 crossings)
crossings: $(CROSSING_RUNS)

# A target name cannot hold '=', so a run is named by its crossing's place in the list.
# Each run prints its figures in one piece to keep parallel output readable.
$(CROSSING_RUNS): crossing-%:
	@bench=$(firstword $(subst -, ,$*)); corner='$(word $(lastword $(subst -, ,$*)),$(CROSSINGS))'; \
	output=$$($(MAKE) -s --no-print-directory block-$$bench CORNER=$$corner 2>&1); status=$$?; \
	printf '== %s at %s\n%s\n' $$bench $$corner "$$output"; exit $$status

clean:
	rm -rf build
