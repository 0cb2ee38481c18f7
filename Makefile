# Lowtrio build

CELLS := negm_pair mode_switch cap_bank varactor tail_mirror enable_driver buffer_dummy \
         cml_buffer cml_div2 cml_to_cmos tspc_div2
NETLISTS := $(CELLS:%=build/xschem/%.spice)
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc -o build/xschem
CONFIG := signoff/lowtrio.toml

.PHONY: all netlists core layout plot main test crossings searches mismatch model-params pushing datasheet noise-convergence clean

all: netlists layout main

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
	rm -f $@
	$(MAGIC) layout/lowtrio_core.tcl </dev/null
	@test -s $@ || { echo "magic wrote no layout"; exit 1; }

build/layout/lowtrio_core.spice: build/layout/lowtrio_core.gds build/core/lowtrio_core.spice layout/extract.tcl layout/merge.tcl bench/netlist.tcl
	rm -f build/layout/lowtrio_core.flat.spice $@
	$(MAGIC) layout/extract.tcl </dev/null > build/layout/extract.log 2>&1 || { cat build/layout/extract.log; exit 1; }
	@test -s build/layout/lowtrio_core.flat.spice || { echo "magic wrote no extraction, see build/layout/extract.log"; exit 1; }
	tclsh layout/merge.tcl lowtrio_core build/layout/lowtrio_core.flat.spice build/core/lowtrio_core.spice $@

main: netlists layout
	signoff sim $(CONFIG) supply --corner tt

test: netlists
	tclsh tests/run.tcl

# Crossings and mismatch, outside CI
CROSSINGS_CONFIG := crossings/lowtrio_crossings.toml
CROSSINGS := ff_1v62_85 ss_1v62_85 ss_1v62_m20_rc_low ff_1v98_85_rc_high
CROSSING_BENCHES := buffer prescaler settle whole
CROSSINGS_AT_ONCE := 3

# Run one bench at one corner into its own folder and log
# Every sim gets -j 1, because signoff counts a bands run as one core although
# it starts three ngspice runs. Sample rows are left out with --samples 0,
# because they belong to tt and would add eight whole runs at every corner.
CROSSING_RUN = crossing() { \
    mkdir -p build/crossings/$$2; \
    echo "crossings: $$1 at $$2 started"; \
    start=$$(date +%s); \
    signoff sim $(CROSSINGS_CONFIG) $$1 --corner $$2 --samples 0 -j 1 \
        --out build/crossings/$$2/$$1 > build/crossings/$$2/$$1.log 2>&1; \
    status=$$?; \
    seconds=$$(($$(date +%s) - start)); \
    echo "wall_s = $$seconds" >> build/crossings/$$2/$$1.log; \
    rows=$$(grep "^row " build/crossings/$$2/$$1.log); \
    printf "crossings: %s at %s finished in %s s, exit %s\n%s\n" $$1 $$2 $$seconds $$status "$$rows"; \
    return $$status; \
}

# Run bands alone at each corner, then the single-run benches three at a time
crossings: netlists layout
	@$(CROSSING_RUN); failed=0; \
	for corner in $(CROSSINGS); do crossing bands $$corner || failed=1; done; \
	for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do echo $$bench $$corner; done; done \
	    | xargs -n 2 -P $(CROSSINGS_AT_ONCE) sh -c '$(CROSSING_RUN); crossing "$$@"' crossing || failed=1; \
	echo "crossings: logs in build/crossings, exit $$failed"; \
	exit $$failed

# Run the eight samples and the plain tt run one after another, for the same reason
mismatch: netlists layout
	@mkdir -p build/mismatch
	@echo "mismatch: bands at tt over 8 samples started"; \
	start=$$(date +%s); \
	signoff sim $(CONFIG) bands --corner tt --samples 8 -j 1 --out build/mismatch/bands \
	    > build/mismatch/bands.log 2>&1; \
	status=$$?; \
	seconds=$$(($$(date +%s) - start)); \
	echo "wall_s = $$seconds" >> build/mismatch/bands.log; \
	echo "mismatch: finished in $$seconds s, exit $$status"; \
	grep "^bands \|^row " build/mismatch/bands.log; \
	exit $$status

# Mode searches on transistors and on the model at the slow and fast corners, outside CI
# Both corners run at once, each with its three targets in parallel.
SEARCHES_CONFIG := searches/lowtrio_searches.toml
SEARCHES_CORNERS := ss_1v62_m20 ff_1v98_85

searches: netlists layout
	@mkdir -p build/searches; pids=""; \
	for corner in $(SEARCHES_CORNERS); do \
	    echo "searches: $$corner started"; \
	    signoff sim $(SEARCHES_CONFIG) search --corner $$corner --samples 0 \
	        --out build/searches/$$corner > build/searches/$$corner.log 2>&1 & \
	    pids="$$pids $$!"; \
	done; \
	failed=0; \
	for pid in $$pids; do wait $$pid || failed=1; done; \
	for corner in $(SEARCHES_CORNERS); do \
	    echo "searches: $$corner"; \
	    grep -h "chose" build/searches/$$corner/spec/search/$$corner/command.log; \
	    grep "^row " build/searches/$$corner.log; \
	done; \
	echo "searches: logs in build/searches, exit $$failed"; \
	exit $$failed

clean:
	rm -rf build

# Layout picture for the documentation
plot: layout
	$(MAGIC) layout/plot.tcl </dev/null

# Model parameters of each corner, copied from the model bench of the last signoff run
# Set FROM to name that run in each header (FROM="the CI run of commit 1234abc")
RUN := build/signoff/lowtrio/spec
FROM :=
MODEL_CORNERS := tt ss_1v62_m20 ff_1v98_85
model-params:
	@for corner in $(MODEL_CORNERS); do \
	    source=$(RUN)/model/$$corner/params/lowtrio_params.svh; \
	    test -s $$source || { echo "model-params: $$source is missing, run signoff first"; exit 1; }; \
	    mkdir -p model/params/$$corner; \
	    if [ -n "$(FROM)" ]; then \
	        sed '1s|$$|, copied from $(FROM)|' $$source > model/params/$$corner/lowtrio_params.svh; \
	    else \
	        cp $$source model/params/$$corner/lowtrio_params.svh; \
	    fi; \
	    echo "model-params: $$corner from $$source"; \
	done

# Frequency pushing at the band centres, from the supply bench at three supplies
pushing: netlists layout
	@mkdir -p build/pushing
	signoff sim $(CONFIG) supply --corner tt --at vdd=1.62,1.8,1.98 --out build/pushing/run \
	    > build/pushing/supply.log 2>&1 || { cat build/pushing/supply.log; exit 1; }
	@grep "^supply " build/pushing/supply.log

# Datasheet plots from the last signoff run
datasheet: plot
	tclsh doc/plots/bands.tcl $(RUN)
	tclsh doc/plots/calibration.tcl $(RUN)

# Convergence record of the phase-noise estimate at tt, outside CI
noise-convergence: netlists layout
	@mkdir -p build/noise-convergence
	tclsh bench/noise_convergence.tcl tt build/noise-convergence
