# bombus-tone -- 3.60-3.78 GHz fractional-N synthesizer IP, IHP SG13G2.
#   make          netlists, the vco and loop benches at tt, the results table
#   make test     own tests, signoff run, the pending list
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
