# bombus-tone
SHELL := /bin/bash
TCLSH ?= tclsh
SCH   := $(wildcard xschem/*.sch)
NETS  := $(patsubst xschem/%.sch,build/netlist/%.spice,$(SCH))

.PHONY: all netlist layout test clean
all: netlist

netlist: $(NETS)

build/netlist/%.spice: xschem/%.sch benches/lib/netlist.tcl
	$(TCLSH) benches/lib/netlist.tcl $< build/netlist

# the pump's drawn block (cpdac) and its leaves: build/layout/*.mag
layout: build/layout/cpdac.mag
build/layout/cpdac.mag: layout/cpdac.tcl layout/extblock.py $(wildcard layout/parts/*.tcl)
	PDK=ihp-sg13g2 magic -dnull -noconsole -rcfile $$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/cpdac.tcl </dev/null

clean:
	rm -rf build

# --- the main job: every bench and the model at tt, the results table, the plots ---
.PHONY: runs results plots
all: runs results plots
BENCHES := vco divider chain pump_dc pump steer model loop
RUNS := $(patsubst %,build/runs/%-tt.out,$(BENCHES)) build/runs/logic-tt.out
runs: $(RUNS)

# every source a bench can read
SRCS := $(NETS) $(wildcard benches/*.tcl benches/*.sp benches/model/*.sp benches/lib/*.tcl) \
	$(wildcard spice/*.spice spice/behav/*.spice rtl/*.sv rtl/cosim/*.sv model/*.py)

build/runs/%-tt.out: $(SRCS)
	@mkdir -p build/runs
	$(TCLSH) benches/$*.tcl tt > $@.tmp && mv $@.tmp $@

build/runs/logic-tt.out: $(SRCS) $(wildcard rtl/tb/*)
	@mkdir -p build/runs
	$(TCLSH) benches/logic.tcl build/runs/logic > $@.tmp && mv $@.tmp $@

results: runs
	$(TCLSH) benches/lib/results.tcl $(RUNS)

plots: runs layout
	python3 -c "import numpy, matplotlib" || { echo "plots: pip install -r model/requirements.txt"; exit 1; }
	python3 model/plots.py build/runs/vco/tt/vco_table.txt build/runs/loop/tt/tune.txt doc/img
	$${PYTHON_EXE:-python3} layout/plot.py build/layout/cpdac.gds doc/img/cpdac_layout.png

# --- the tests: own tests, the sign-off, the pending list ---
# every configuration in signoff/ (the limits files are included by them, not run): the first
# (the synthesizer's, the longest) in the foreground, the others beside it, each into its log
# in build/test/ and printed when it ends
CONFIGS := $(sort $(filter-out %.limits.toml,$(wildcard signoff/*.toml)))
test: netlist layout
	@st=0; t0=$$(date +%s); mkdir -p build/test; \
	$(TCLSH) tests/run.tcl || st=1; \
	echo "own tests: $$(( $$(date +%s) - t0 )) s"; \
	first=$(firstword $(CONFIGS)); pids=""; \
	for c in $(wordlist 2,99,$(CONFIGS)); do \
	  n=$$(basename $$c .toml); \
	  ( t1=$$(date +%s); signoff run $$c > build/test/$$n.log 2>&1; r=$$?; \
	    echo "signoff run $$c: $$(( $$(date +%s) - t1 )) s" >> build/test/$$n.log; exit $$r ) & pids="$$pids $$!"; \
	done; \
	t0=$$(date +%s); signoff run $$first || st=1; \
	echo "signoff run $$first: $$(( $$(date +%s) - t0 )) s"; \
	for p in $$pids; do wait $$p || st=1; done; \
	for c in $(wordlist 2,99,$(CONFIGS)); do \
	  echo "--- signoff run $$c (beside the first) ---"; cat build/test/$$(basename $$c .toml).log; \
	done; \
	echo "--- signoff/pending: what is not met or not built yet ---"; \
	cat signoff/pending; \
	[ $$st -eq 0 ] || echo "make test: FAILED (own tests or a sign-off above)"; \
	exit $$st
