XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := bias ota1 ota2 cmfb sc1 sc2 comparator clockgen
NETLISTS := $(patsubst %,build/xschem/%.spice,$(CELLS))
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlists test signoff pytest demo switch-sweep cycle-cost clock-timing clockgen-sheet crossings offset clean

all: netlists

netlists: $(NETLISTS)

# xschem exits 1 without a netlist when HOME has no .xschem, and when many start in one second
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(dir $@) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o $(abspath $(dir $@)) -N $(notdir $@) $<
	@test -s $@

test: netlists
	$(MAKE) signoff
	$(MAKE) pytest
	@echo "signoff/pending:"
	@cat signoff/pending

signoff: netlists
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

pytest:
	python3 -m pytest -q

demo: netlists
	signoff sim signoff/rinzo.toml sine --corner tt
	python3 scripts/plot_sine.py build/signoff/rinzo.sim.sine/spec/sine/tt/sine.txt build/demo/sine.png

switch-sweep:
	python3 scripts/switch_sweep.py

clean:
	rm -rf build

cycle-cost: netlists
	python3 scripts/cycle_cost.py

# outside CI: phase edges of the clock generator in the running modulator at the three corners
clock-timing: netlists
	JOBS=$(JOBS) python3 scripts/clock_timing.py

# the clock generator's sheet is generated from its gate list
clockgen-sheet:
	python3 scripts/clockgen_sheet.py

# outside CI: shortest benches at the crossings of the ranges, at most JOBS simulations at once
JOBS ?= 2
crossings: netlists
	JOBS=$(JOBS) python3 scripts/crossings.py

# outside CI: 30 mismatch samples of OTA1's offset at tt
offset: netlists
	JOBS=$(JOBS) python3 scripts/offset.py
