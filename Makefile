# ----------------------------------------------------------------------
# Makefile
# Builds every layout and view, then signs off
# ----------------------------------------------------------------------

SHELL      := /bin/bash
PDK_ROOT   ?= /opt/pdk
PYTHON_EXE ?= /opt/eda/bin/python3
MAGICRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC      := magic -dnull -noconsole -rcfile $(MAGICRC)
export PDK_ROOT PYTHON_EXE

# A target whose recipe fails is removed, so that the next run builds it
# again.
.DELETE_ON_ERROR:

CELLS      := mirror_pair mirror_pair_p guard_ring diff_pair diff_pair_p unit_array
MATCHED    := mirror_pair mirror_pair_p diff_pair diff_pair_p unit_array

# Matched arrays placed inside the clamped mirror, each an instance of a
# primitive, judged inside the block's GDS
BLOCK_MATCHED := pair_m1_m2 amp_input amp_bias_n amp_tail amp_load sink_ms \
                 floor_p amp_fold amp_boost amp_casc_a amp_casc_b amp_stack_top

# Single kit devices of the clamped mirror, each judged inside the cell
# that holds it and its ring, so that the block's substrate ring around
# them does not count
BLOCK_KIT     := amp_tail_x amp_boost_x amp_stack_bottom

# Calls of the unit_array generator at the edges of its parameters, each
# built, typed out and judged by signoff as a cell of primitives
CASE_TABLE := tests/cases/unit_array_cases.tcl
CASES      := $(shell echo 'source $(CASE_TABLE); foreach {n g p} $$cases {puts $$n}' | tclsh)
CASE_MAG   := build/mag/cases

CONFIGS    := primitives clamped_mirror weight_column
COSIM      := build/cosim
BLOCKS     := clamped_mirror
MAG        := build/mag

.PHONY: all layouts schematics cosim checks check-dummies check-rings check-latchup check-wide-metal unit sizing signoff test studies datasheets clean

all: layouts cosim checks sizing signoff

# ----------------------------------------------------------------------
# Layouts
# ----------------------------------------------------------------------

layouts: $(CELLS:%=$(MAG)/%.mag) $(CELLS:%=$(MAG)/%.gds) $(BLOCKS:%=$(MAG)/%.mag) $(BLOCKS:%=$(MAG)/%.gds) \
         $(BLOCKS:%=$(MAG)/%.lef) $(CASES:%=$(CASE_MAG)/%.mag) $(CASES:%=$(CASE_MAG)/%.gds) \
         $(CASES:%=$(CASE_MAG)/%.spice)

$(MAG)/%.mag: $(wildcard cells/*.tcl)
	@mkdir -p $(MAG)
	CELL=$* FOLDER=$(MAG) $(MAGIC) cells/build.tcl </dev/null >$(MAG)/$*.build.log 2>&1 \
	    || { cat $(MAG)/$*.build.log; exit 1; }
	@test -s $@

# The block writes its parts' cells beside its own.
$(MAG)/clamped_mirror.mag: blocks/clamped_mirror/layout.tcl $(wildcard cells/*.tcl)
	@mkdir -p $(MAG)
	FOLDER=$(MAG) $(MAGIC) blocks/clamped_mirror/layout.tcl </dev/null >$(MAG)/clamped_mirror.build.log 2>&1 \
	    || { cat $(MAG)/clamped_mirror.build.log; exit 1; }
	@test -s $@

# The cases: layout, GDS and typed-out schematic, each in its own run
$(CASE_MAG)/%.mag: $(CASE_TABLE) $(wildcard cells/*.tcl)
	@mkdir -p $(CASE_MAG)
	TABLE=$(CASE_TABLE) CELL=$* FOLDER=$(CASE_MAG) $(MAGIC) cells/build.tcl </dev/null >$(CASE_MAG)/$*.build.log 2>&1 \
	    || { cat $(CASE_MAG)/$*.build.log; exit 1; }
	@test -s $@

$(CASE_MAG)/%.gds: $(CASE_MAG)/%.mag cells/write.tcl
	CELL=$* FOLDER=$(CASE_MAG) VIEW=gds $(MAGIC) cells/write.tcl </dev/null >$(CASE_MAG)/$*.gds.log 2>&1 \
	    || { cat $(CASE_MAG)/$*.gds.log; exit 1; }
	@test -s $@

$(CASE_MAG)/%.spice: $(CASE_TABLE) cells/unit_array_netlist.tcl cells/unit_array.tcl
	@mkdir -p $(CASE_MAG)
	tclsh cells/unit_array_netlist.tcl $(CASE_TABLE) $* > $@.new && mv $@.new $@

$(MAG)/%.lef: $(MAG)/%.mag cells/write.tcl
	CELL=$* FOLDER=$(MAG) VIEW=lef $(MAGIC) cells/write.tcl </dev/null >$(MAG)/$*.lef.log 2>&1 \
	    || { cat $(MAG)/$*.lef.log; exit 1; }
	@test -s $@

$(MAG)/%.gds: $(MAG)/%.mag cells/write.tcl
	CELL=$* FOLDER=$(MAG) VIEW=gds $(MAGIC) cells/write.tcl </dev/null >$(MAG)/$*.gds.log 2>&1 \
	    || { cat $(MAG)/$*.gds.log; exit 1; }
	@test -s $@

# ----------------------------------------------------------------------
# Schematics
# ----------------------------------------------------------------------

# The committed schematic is typed out by its script; a unit test holds
# the two equal.
schematics: blocks/clamped_mirror/clamped_mirror.spice cells/unit_array.spice blocks/weight_column/weight_column.spice

cells/unit_array.spice: cells/unit_array_netlist.tcl cells/unit_array.tcl
	tclsh cells/unit_array_netlist.tcl > $@.new && mv $@.new $@

blocks/clamped_mirror/clamped_mirror.spice: blocks/clamped_mirror/netlist.tcl cells/mirror_pair.spice
	tclsh blocks/clamped_mirror/netlist.tcl > $@.new && mv $@.new $@

blocks/weight_column/weight_column.spice: blocks/weight_column/netlist.tcl blocks/clamped_mirror/clamped_mirror.spice
	tclsh blocks/weight_column/netlist.tcl > $@.new && mv $@.new $@

# ----------------------------------------------------------------------
# Co-simulation
# ----------------------------------------------------------------------

# The sequencer built by Verilator into a library for ngspice's d_cosim.
# The bench lists the ports in the order of the headers that vlnggen
# writes, which are held here to that order so that a change of
# Verilator's order stops the build.
SEQUENCER_INPUTS  := clk,0,0 rst_n,0,0 mac,0,0 weights,15,0 vector,15,0
SEQUENCER_OUTPUTS := wd,0,0 done,0,0 wwl,15,0 rwl,15,0

cosim: $(COSIM)/sequencer.so

$(COSIM)/sequencer.so: blocks/weight_column/sequencer.v
	@rm -rf $(COSIM) && mkdir -p $(COSIM)
	cd $(COSIM) && ngspice -b vlnggen $(CURDIR)/$< >vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	@test "$$(sed -n 's/^VL_DATA([0-9]*,\(.*\))$$/\1/p' $(COSIM)/sequencer_obj_dir/inputs.h | tr '\n' ' ')" = "$(SEQUENCER_INPUTS) " \
	    || { echo "cosim: sequencer inputs are not in the bench's order"; exit 1; }
	@test "$$(sed -n 's/^VL_DATA([0-9]*,\(.*\))$$/\1/p' $(COSIM)/sequencer_obj_dir/outputs.h | tr '\n' ' ')" = "$(SEQUENCER_OUTPUTS) " \
	    || { echo "cosim: sequencer outputs are not in the bench's order"; exit 1; }
	@test -s $@

# ----------------------------------------------------------------------
# Own layout checks
# ----------------------------------------------------------------------

checks: check-dummies check-rings check-latchup check-wide-metal

check-dummies: layouts
	@for cell in $(MATCHED); do \
	    $(PYTHON_EXE) checks/dummies.py $(MAG)/$$cell.gds --cell $$cell || exit 1; \
	done
	@for cell in $(BLOCK_MATCHED); do \
	    $(PYTHON_EXE) checks/dummies.py $(MAG)/clamped_mirror.gds --cell $$cell || exit 1; \
	done
	@for cell in $(CASES); do \
	    $(PYTHON_EXE) checks/dummies.py $(CASE_MAG)/$$cell.gds --cell $$cell || exit 1; \
	done

check-rings: layouts
	@for cell in $(MATCHED); do \
	    $(PYTHON_EXE) checks/rings.py $(MAG)/$$cell.gds --cell $$cell || exit 1; \
	done
	$(PYTHON_EXE) checks/rings.py $(MAG)/guard_ring.gds --cell guard_ring --lone B
	@for cell in $(BLOCK_MATCHED) $(BLOCK_KIT); do \
	    $(PYTHON_EXE) checks/rings.py $(MAG)/clamped_mirror.gds --cell $$cell || exit 1; \
	done
	$(PYTHON_EXE) checks/rings.py $(MAG)/clamped_mirror.gds --cell clamped_mirror
	@for cell in $(CASES); do \
	    $(PYTHON_EXE) checks/rings.py $(CASE_MAG)/$$cell.gds --cell $$cell || exit 1; \
	done

check-latchup: layouts
	@for cell in $(CELLS) $(BLOCKS); do \
	    $(PYTHON_EXE) checks/latchup.py $(MAG)/$$cell.gds --cell $$cell || exit 1; \
	done
	@for cell in $(CASES); do \
	    $(PYTHON_EXE) checks/latchup.py $(CASE_MAG)/$$cell.gds --cell $$cell || exit 1; \
	done

check-wide-metal: layouts
	@for cell in $(CELLS) $(BLOCKS); do \
	    $(PYTHON_EXE) checks/wide_metal.py $(MAG)/$$cell.gds --cell $$cell || exit 1; \
	done
	@for cell in $(CASES); do \
	    $(PYTHON_EXE) checks/wide_metal.py $(CASE_MAG)/$$cell.gds --cell $$cell || exit 1; \
	done

# ----------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------

unit:
	tclsh tests/all.tcl

sizing:
	@mkdir -p build/sizing
	tclsh sizing/run.tcl | tee build/sizing/report.txt; exit $${PIPESTATUS[0]}

signoff: layouts cosim
	@status=0; \
	for config in $(CONFIGS); do \
	    signoff run signoff/$$config.toml | tee build/signoff-$$config.txt; \
	    tail -n 1 build/signoff-$$config.txt | grep -Eq '^SIGNOFF (PASS|OPEN)' || status=1; \
	done; \
	exit $$status

test: unit checks sizing signoff

clean:
	rm -rf build

# ----------------------------------------------------------------------
# Datasheet tables and plots (outside CI, after `make signoff`)
# ----------------------------------------------------------------------

DATASHEET_TITLE ?= signoff run signoff/clamped_mirror.toml, extracted layout

# Step plot: tt and the corner of the largest overshoot, the whole tail
# at 10 pA and 10 nA and the first run's 6 us at 10 uA
STEP_CORNER ?= ff_cold
STEP        := build/signoff/clamped_mirror/spec/step

datasheets:
	tclsh blocks/clamped_mirror/operating_point.tcl --output doc/clamped_mirror_operating_point.rst
	tclsh blocks/clamped_mirror/loop_gain.tcl --output doc/clamped_mirror_loop_gain.rst
	python3 doc/results_table.py build/signoff/clamped_mirror/spec/values.csv \
	    signoff/clamped_mirror.limits.toml signoff/clamped_mirror.toml
	python3 doc/plots/clamped_mirror_dc.py build/signoff/clamped_mirror/spec/values.csv \
	    doc/plots/clamped_mirror_dc.png --title "$(DATASHEET_TITLE)" --netlist layout
	python3 doc/plots/clamped_mirror_layout.py $(MAG)/clamped_mirror.gds doc/plots/clamped_mirror_layout.png \
	    --title "$(MAG)/clamped_mirror.gds, built by make layouts"
	python3 doc/wiring_caps.py build/signoff/clamped_mirror/netlists/clamped_mirror.spice IN src x OUT
	python3 doc/plots/clamped_mirror_step.py doc/plots/clamped_mirror_step.png --title "$(DATASHEET_TITLE)" \
	    --run "tt 10 pA=$(STEP)/tt_ic_10p/step.txt" \
	    --run "tt 10 nA=$(STEP)/tt_ic_10n/step.txt" \
	    --run "tt 10 uA=$(STEP)/tt_ic_10u/step_fine.txt" \
	    --run "$(STEP_CORNER) 10 pA=$(STEP)/$(STEP_CORNER)_ic_10p/step.txt" \
	    --run "$(STEP_CORNER) 10 nA=$(STEP)/$(STEP_CORNER)_ic_10n/step.txt" \
	    --run "$(STEP_CORNER) 10 uA=$(STEP)/$(STEP_CORNER)_ic_10u/step_fine.txt"

# ----------------------------------------------------------------------
# Studies (outside CI)
# ----------------------------------------------------------------------

STUDIES := gain_law dummy_tie_ss_hot dummy_tie_ff_hot step_edge

studies: $(STUDIES:%=build/studies/%/run.txt)

# The step edge study writes its own decks from benches/studies/step_edge.sp,
# so it has its own rule ahead of the plain decks' pattern.
build/studies/step_edge/run.txt: benches/studies/step_edge.sp benches/studies/step_edge.tcl \
                                 blocks/clamped_mirror/clamped_mirror.spice sizing/compare.tcl
	@mkdir -p $(@D)
	tclsh benches/studies/step_edge.tcl --set overshoot --corners tt,ss_hot,ff_cold > $@.new
	tclsh benches/studies/step_edge.tcl --set column --corners tt,ss_cold,ss_hot,ff_cold,ff_hot >> $@.new
	mv $@.new $@
	cat $@

build/studies/%/run.txt: benches/studies/%.sp cells/mirror_pair.spice benches/studies/dummy_tie.inc
	@mkdir -p $(@D)
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $(@D)/
	cd $(@D) && PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b $(CURDIR)/$< >run.log 2>&1 || { cat run.log; exit 1; }
	grep -E '^[a-z_]+ = ' $(@D)/run.log > $@
	cat $@
