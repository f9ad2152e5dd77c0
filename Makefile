LEAVES := nutsa_halfcell nutsa_bitcell nutsa_precharge nutsa_writedrv nutsa_senseamp nutsa_outlatch nutsa_rowrep \
	nutsa_inlatch nutsa_mask nutsa_predec nutsa_wldrv nutsa_delaychain nutsa_ctrl
NETLISTS := $(LEAVES:%=build/netlist/%.spice)
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all netlists layout schematics ic read kickback boostoff bist records crossings flow test pytest signoff clean

all: netlists layout read

netlists: $(NETLISTS)

# xschem exits 1 without a netlist where HOME has no .xschem
build/netlist/%.spice: xschem/%.sch xschem/nutsa_halfcell.sym
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
		--tcl 'set top_is_subckt 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem' \
		-o $(CURDIR)/build/netlist -N $*.spice $<

layout: build/layout/nutsa_column.gds

build/layout/nutsa_column.gds: layout/nutsa_column.tcl
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null

# typed-out sources, committed with their scripts
schematics:
	$(PYTHON) xschem/leaves.py
ic:
	$(PYTHON) benches/ic.py

read: netlists layout
	signoff sim signoff/nutsa.toml read --corner typical

kickback: netlists layout
	signoff sim signoff/nutsa.toml kickback --corner typical

# outside CI: the read bench with VDDA tied to VDD at each corner's own supply and both temperature ends
BOOSTOFF := typical:1.20 slow:1.14 fast:1.26 sf:1.14 fs:1.26
boostoff: netlists layout
	@for pair in $(BOOSTOFF); do corner=$${pair%%:*}; vdd=$${pair##*:}; \
		signoff sim signoff/nutsa.toml read --corner $$corner --at temp=-40,85 --at vdd=$$vdd --at vdda=$$vdd \
			--out build/boostoff/$$corner || exit 1; done

# the BIST's benches in Icarus around the model, on the model's block benches at typical
bist: netlists layout
	signoff sim signoff/nutsa.toml bist --corner typical --out build/bist

# outside CI: March C- and random traffic on the model at every corner's parameters, written to doc/records.md
records: netlists layout
	$(PYTHON) -m nutsa.records

# outside CI, two runs at a time, summary in build/crossings/summary.md
crossings: netlists layout
	$(PYTHON) crossings/run.py

# the BIST through the kit's OpenROAD flow, run folder build/flow
flow:
	$(PYTHON) -m nutsa.flow

pytest:
	$(PYTHON) -m pytest -q tests

signoff: netlists layout
	@for config in $(CONFIGS); do echo "== $$config"; signoff run $$config || exit 1; done

test: pytest signoff

clean:
	rm -rf build spec
