# ------------------------------------------------------------------------------
# Makefile: netlists, typical run, tests and sign-off of the channel
# ------------------------------------------------------------------------------
SHELL       := /bin/bash
.SHELLFLAGS := -o pipefail -c

CELLS   := integrator differentiator output_amp bias vref_buffer test_access rest_divider level_shifter
XSCHEMRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLISTS = $(CELLS:%=build/xschem/%.spice)
CONFIG   = signoff/ilmara.toml
PULSE    = build/signoff/ilmara.sim.pulse/spec/pulse/tt

.PHONY: all netlists rtl typical plots curves test signoff voltages crossings rails pileup psrr layout \
        layout-png isolated-well channel-lvs wire-loads times model-trim model-linearity clean

all: typical

# ------------------------------------------------------------------------------
# Leaf netlists from the schematics
# ------------------------------------------------------------------------------
netlists: $(NETLISTS)

# xschem exits 1 without a netlist when HOME has no .xschem folder
build/xschem/%.spice: cells/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o build/xschem $<
	@test -s $@

# ------------------------------------------------------------------------------
# Controller for d_cosim
# ------------------------------------------------------------------------------
rtl: build/rtl/ilmara_control.vvp

build/rtl/ilmara_control.vvp: rtl/cosim.f rtl/ilmara_control.sv
	@mkdir -p build/rtl
	iverilog -g2012 -s ilmara_control -o $@ -c rtl/cosim.f

# ------------------------------------------------------------------------------
# Channel at typical
# ------------------------------------------------------------------------------
typical: $(NETLISTS) layout
	signoff sim $(CONFIG) pulse --corner tt
	@mkdir -p build/plots
	gnuplot -e "wave='$(PULSE)/pulse.txt'; png='build/plots/pulse_tt.png'" scripts/pulse.gp
	@echo "pulse plot: build/plots/pulse_tt.png"

# pulse and trim plots at tt for the documents
TRIM = build/plots/trim/spec/trim/tt
plots: typical
	signoff sim $(CONFIG) trim --corner tt --samples 0 --out build/plots/trim
	gnuplot -e "folder='$(TRIM)'; png='build/plots/trim_tt.png'" scripts/trim.gp
	cp build/plots/pulse_tt.png build/plots/trim_tt.png doc/

# wake-up at tt and supply gain at the five corners for the datasheet
WAKE = build/plots/wake/spec/wake/tt
curves: psrr
	signoff sim $(CONFIG) wake --corner tt --samples 0 --out build/plots/wake
	gnuplot -e "folder='$(WAKE)'; png='doc/wake_tt.png'" scripts/wake.gp
	gnuplot -e "folder='build/psrr/spec/psrr'; png='doc/psrr.png'" scripts/psrr.gp

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------
test:
	tclsh tests/all.tcl

signoff: $(NETLISTS) layout rtl
	signoff run $(CONFIG)

# voltage across every MOS at ff_hot against the 3.3 V rating of its length
voltages: $(NETLISTS)
	tclsh scripts/voltages.tcl ff_hot

# ------------------------------------------------------------------------------
# Runs outside CI, recorded in the design review
# ------------------------------------------------------------------------------
STUDIES   = studies/crossings.toml
CROSSINGS = ss_cold,ff_hot_3v0,ss_bcs_cold,ff_wcs_hot
CROSSING_BENCHES = int_step diff_ac loop ota_dc stability vref_zout vref_wake injection pulse trim

# shortest bench of each block at the crossings of the specified ranges
crossings: $(NETLISTS) layout
	@mkdir -p build
	signoff sim $(STUDIES) $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 \
	    --out build/crossings | tee build/crossings.log

# far channel of an array, 3.0 V less the drop of both rails
rails: $(NETLISTS) layout
	@mkdir -p build
	signoff sim $(STUDIES) pulse trim wake wake_supply injection loop stability \
	    --corner ss_cold_rails,ss_hot_rails --samples 0 --out build/rails | tee build/rails.log

# two full-scale steps 10 us apart, a second pulse 1 us later, a 2x overload
pileup: $(NETLISTS) layout
	@mkdir -p build
	signoff sim $(STUDIES) pileup --corner tt,ss_cold,ff_hot --out build/pileup | tee build/pileup.log

# supply gain from vdd to out and to out - vref at the five corners
psrr: $(NETLISTS) layout
	@mkdir -p build
	signoff sim $(CONFIG) psrr --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --out build/psrr | tee build/psrr.log

# tester procedure on the model at the five corners, checked on transistors
CORNERS = tt,ss_cold,ss_hot,ff_cold,ff_hot
model-trim: $(NETLISTS) layout
	@mkdir -p build
	signoff sim $(CONFIG) model --corner $(CORNERS) -j 2 --out build/model-trim \
	    | tee build/model-trim.log

# model nonlinearity at 50 points against the six-point transistor bench
model-linearity: $(NETLISTS) layout
	@mkdir -p build
	signoff sim $(CONFIG) linearity --corner $(CORNERS) --samples 0 -j 2 \
	    --out build/model-linearity/transistor | tee build/model-linearity.log
	signoff sim studies/model.toml model_linearity --corner $(CORNERS) -j 2 \
	    --out build/model-linearity/model | tee -a build/model-linearity.log
	tclsh scripts/model_linearity.tcl build/model-linearity | tee -a build/model-linearity.log

clean:
	rm -rf build

# ------------------------------------------------------------------------------
# Layout of the drawn blocks
# ------------------------------------------------------------------------------
MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN     = output_amp integrator differentiator bias vref_buffer test_access rest_divider \
            level_shifter
EXTRACTED = output_amp integrator bias vref_buffer

# Magic writes the .mag files of each block's kit devices into its working
# folder, so every block is drawn in a folder of its own. The simulated netlists
# of output_amp and the integrator are the project's own extractions, with the
# fingers of each device merged (and the integrator's isolbox added), because
# finger by finger the channel transient took about 39 s of CPU against 17 to 22 s.
layout: $(DRAWN:%=layout-%)
	@for cell in $(EXTRACTED); do $(MAKE) --no-print-directory extract-$$cell || exit 1; done
	@$(MAKE) --no-print-directory layout-channel extract-channel build/spice/channel.sp

layout-%:
	@rm -rf build/layout/$* build/layout/$*.gds && mkdir -p build/layout/$*
	@( cd build/layout/$* && magic -dnull -noconsole -rcfile $(MAGICRC) \
	    ../../../layout/$*.tcl < /dev/null > magic.log 2>&1 ); \
	test -s build/layout/$*/$*.gds || { tail -20 build/layout/$*/magic.log; exit 1; }
	@mv build/layout/$*/$*.gds build/layout/$*.gds
	klayout -zz -rd gds=build/layout/$*.gds -r layout/extblock.py

extract-%:
	@rm -f build/layout/$*_extracted.spice
	@( cd build/layout/$* && CELL=$* magic -dnull -noconsole -rcfile $(MAGICRC) \
	    ../../../layout/extracted.tcl < /dev/null > extracted.log 2>&1 ); \
	test -s build/layout/$*_extracted.spice || { tail -20 build/layout/$*/extracted.log; exit 1; }

# Signoff's lvs can't compare an isolbox, so this stands in for it in the
# integrator and in the channel: MNF over the nBuLay, nBuLay and ring on vdd,
# each p-well on its integrator's out in Magic's extraction
isolated-well: build/xschem/integrator.spice layout
	@for cell in integrator channel; do \
	    ( cd build/layout/$$cell && CELL=$$cell magic -dnull -noconsole -rcfile $(MAGICRC) \
	        ../../../layout/isolated_well.tcl < /dev/null > well.log 2>&1 ); status=$$?; \
	    grep "^isolated well" build/layout/$$cell/well.log; \
	    test $$status -eq 0 && grep -q "^isolated well: " build/layout/$$cell/well.log || exit 1; \
	done

# The channel places the leaves' GDS files, so it is drawn after them.
# layout-% draws it as it draws a leaf.
CHANNEL_LEAVES = $(filter-out rest_divider,$(DRAWN))
layout-channel: $(CHANNEL_LEAVES:%=build/layout/%.gds)

build/layout/%.gds:
	@echo "$@ is missing: run make layout first"; exit 1

# The drawn channel's schematic is the channel without its estimated wire
# loads, which the simulated channel keeps until they take the drawn values.
build/spice/channel.sp: spice/channel.sp
	@mkdir -p build/spice
	sed '/cparasitic/d' spice/channel.sp > $@

# The command's lvs stops at the isolbox, so netgen stands in for it on the
# channel, isolbox aside, which make isolated-well covers
channel-lvs: layout build/spice/channel.sp
	tclsh scripts/channel_lvs.tcl

# capacitance of the wiring drawn between the blocks, net by net
wire-loads: layout
	@( cd build/layout/channel && magic -dnull -noconsole -rcfile $(MAGICRC) \
	    ../../../layout/wire_loads.tcl < /dev/null > wires.log 2>&1 ); status=$$?; \
	grep "^wire" build/layout/channel/wires.log; test $$status -eq 0

layout-png: layout
	@for cell in $(DRAWN) channel; do \
	    klayout -zz -rd gds=build/layout/$$cell.gds -rd png=doc/$${cell}_layout.png -r layout/png.py \
	        || exit 1; \
	done

# CPU and wall time of each bench over its corners and samples; a missed row
# does not stop the loop, the verdict is in build/times/BENCH.log
BENCHES = pulse trim int_step loop stability wake wake_supply supply linearity noise injection \
          diff_ac ota_dc vref_zout vref_wake psrr controller
times: $(NETLISTS) layout rtl
	@mkdir -p build/times && rm -f build/times/times.txt
	@for bench in $(BENCHES); do \
	    /usr/bin/time -f "$$bench %U %S %e" -a -o build/times/times.txt \
	        signoff sim $(CONFIG) $$bench --out build/times/$$bench > build/times/$$bench.log 2>&1 \
	        || echo "$$bench: a row missed or a run failed, see build/times/$$bench.log"; \
	done
	@awk '{printf "%-10s cpu %7.1f s  wall %6.1f s\n", $$1, $$2 + $$3, $$4}' build/times/times.txt
