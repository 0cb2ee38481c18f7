# Lowtrio build

CELLS := negm_pair mode_switch cap_bank varactor tail_mirror buffer_dummy \
         cml_buffer cml_div2 cml_to_cmos tspc_div2
NETLISTS := $(CELLS:%=build/xschem/%.spice)
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc -o build/xschem
CONFIG := signoff/lowtrio.toml

.PHONY: all netlists core layout plot main test crossings mismatch clean

all: netlists main

netlists: $(NETLISTS)

# Give each netlist run its own undo store, because parallel xschem runs can cut a netlist
build/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/xschem $(HOME)/.xschem
	$(XSCHEM) --tcl 'set undo_type memory; set top_is_subckt 1' $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

# Core schematic for LVS, with the leaf cells it uses
CORE_CELLS := negm_pair mode_switch cap_bank varactor
core: build/core/lowtrio_core.spice

build/core/lowtrio_core.spice: spice/lowtrio_core.spice $(CORE_CELLS:%=build/xschem/%.spice)
	@mkdir -p build/core
	cat $^ > $@

# Drawn core and its merged C-only extraction
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout: build/layout/lowtrio_core.gds build/layout/lowtrio_core.spice

build/layout/lowtrio_core.gds: $(wildcard layout/*.tcl)
	@mkdir -p build/layout
	$(MAGIC) layout/lowtrio_core.tcl </dev/null
	@test -s $@ || { echo "magic wrote no layout"; exit 1; }

build/layout/lowtrio_core.spice: build/layout/lowtrio_core.gds build/core/lowtrio_core.spice layout/extract.tcl layout/merge.tcl
	$(MAGIC) layout/extract.tcl </dev/null > build/layout/extract.log 2>&1
	@test -s build/layout/lowtrio_core.flat.spice || { echo "magic wrote no extraction, see build/layout/extract.log"; exit 1; }
	tclsh layout/merge.tcl lowtrio_core build/layout/lowtrio_core.flat.spice build/core/lowtrio_core.spice $@

main: netlists
	signoff sim $(CONFIG) supply --corner tt

test: netlists
	tclsh tests/run.tcl

# Crossings and mismatch, outside CI
CROSSINGS := ff_1v62_85 ss_1v62_85 ss_1v62_m20_rc_low ff_1v98_85_rc_high
CROSSING_BENCHES := bands buffer prescaler settle whole

crossings: netlists layout
	@mkdir -p build/crossings
	for corner in $(CROSSINGS); do \
	    for bench in $(CROSSING_BENCHES); do \
	        echo "== $$bench at $$corner"; \
	        signoff sim crossings/lowtrio_crossings.toml $$bench --corner $$corner \
	            > build/crossings/$$bench.$$corner.log 2>&1; \
	        tail -n 4 build/crossings/$$bench.$$corner.log; \
	    done; \
	done

mismatch: netlists layout
	@mkdir -p build/mismatch
	signoff sim $(CONFIG) bands --corner tt --samples 8 2>&1 | tee build/mismatch/bands.log

clean:
	rm -rf build

# Layout picture for the documentation
plot: layout
	$(MAGIC) layout/plot.tcl </dev/null
