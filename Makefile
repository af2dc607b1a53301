# bombus-tone
SHELL := /bin/bash
TCLSH ?= tclsh
SCH   := $(wildcard xschem/*.sch)
NETS  := $(patsubst xschem/%.sch,build/netlist/%.spice,$(SCH))

.PHONY: all netlist test clean
all: netlist

netlist: $(NETS)

build/netlist/%.spice: xschem/%.sch benches/lib/netlist.tcl
	$(TCLSH) benches/lib/netlist.tcl $< build/netlist

clean:
	rm -rf build

# --- the main job: the vco and loop benches at tt, the results table, the plots ---
.PHONY: runs results plots
all: runs results plots
runs: build/runs/vco-tt.out build/runs/loop-tt.out

build/runs/vco-tt.out: $(NETS) benches/vco.tcl benches/vco_tune.sp spice/vco.spice spice/coil_pi.spice
	@mkdir -p build/runs
	$(TCLSH) benches/vco.tcl tt > $@.tmp && mv $@.tmp $@

build/runs/loop-tt.out: $(NETS) benches/loop.tcl $(wildcard benches/loop*.sp) $(wildcard benches/lib/*.tcl) \
		$(wildcard spice/*.spice) $(wildcard spice/behav/*.spice) $(wildcard rtl/*.sv) $(wildcard rtl/cosim/*.sv)
	@mkdir -p build/runs
	$(TCLSH) benches/loop.tcl tt > $@.tmp && mv $@.tmp $@

results: runs
	$(TCLSH) benches/lib/results.tcl build/runs/vco-tt.out build/runs/loop-tt.out

plots: runs
	python3 -c "import numpy, matplotlib" || { echo "plots: pip install -r model/requirements.txt"; exit 1; }
	python3 model/plots.py build/runs/vco/tt/vco_table.txt build/runs/loop/tt/tune.txt doc/img

# --- the tests: own tests, the sign-off, the pending list ---
# every configuration in signoff/ (the limits files are included by them, not run)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
test: netlist
	$(TCLSH) tests/run.tcl
	@st=0; for c in $(CONFIGS); do signoff run $$c || st=1; done; \
	echo "--- signoff/pending: what is not met or not built yet ---"; \
	cat signoff/pending; exit $$st
