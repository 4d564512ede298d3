# arnsize and AZ1 build

SHELL := bash
PYTHON ?= python3
ARNSIZE := $(PYTHON) -m arnsize

ifndef PDK_ROOT
$(error PDK_ROOT is not set; it must name the folder that holds sky130A)
endif

MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
# The kit's symbols write their drain and source areas only outside LVS mode, and netgen's setup
# for the kit drops those properties, so one netlist serves the benches and LVS.
XSCHEM := xschem -n -s -q -x --rcfile $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc \
	--tcl 'set top_is_subckt 1; set undo_type memory'

# Each kit device spans continuation lines, which are joined so that an instance is one line.
UNWRAP := awk '/^\+/ { sub(/^\+[ \t]*/, ""); line = line " " $$0; next } NR > 1 { print line } { line = $$0 } END { print line }'

DESIGN := design/az1
BUILD := build/az1
VIEWS := build/views/az1
TABLES := build/tables
TARGET := targets/az1.yaml
PAIR := az1_input_pair
CELLS := $(PAIR) az1_tail az1_sinks az1_cascodes az1_mirror az1_bias
JOBS ?= $(shell nproc)
# cells whose rows carry dummies, and the pair with its guard ring
CHECKED := $(PAIR) az1_tail az1_sinks az1_cascodes az1_mirror

.PHONY: az1 test tables size views netlists cells layout-check pictures check signoff pytest noise-model

BENCHES := op ac noise offset

# main job: tables for the target, sizes and views, then the netlists and every cell's layout and abstract
az1: tables
	$(ARNSIZE) size $(TARGET) --out $(DESIGN) --report $(BUILD)/az1.prediction.txt
	$(ARNSIZE) views $(DESIGN)/az1.sizes.yaml
	$(MAKE) netlists cells
	for cell in $(CELLS); do cp $(BUILD)/$$cell.lef $(DESIGN)/$$cell.lef; done

# gm/ID tables at every corner of the limits, at the target's finger widths
tables:
	$(ARNSIZE) tables $(TARGET) --out $(TABLES)

# fresh sizes from the target and the tables, written only once the gate's ngspice runs pass,
# held to the committed ones by sign-off
size:
	mkdir -p $(BUILD)
	$(ARNSIZE) size $(TARGET) --out $(VIEWS) --report $(BUILD)/az1.prediction.txt

# fresh views, held to the committed ones by sign-off
views:
	$(ARNSIZE) views $(DESIGN)/az1.sizes.yaml --out $(VIEWS)

# The cell's netlist serves LVS and the benches; each bench deck is written from its testbench,
# in the testbench's folder, where xschem finds the cell's symbol.
# xschem exits with 10 on these hierarchical testbenches while writing a whole netlist, so the
# netlist's own lines are checked instead of that code.
netlists:
	mkdir -p $(BUILD) $(HOME)/.xschem
	$(XSCHEM) -o $(BUILD) -N az1.raw.spice $(DESIGN)/az1.sch > $(BUILD)/az1.spice.log 2>&1 \
		|| { cat $(BUILD)/az1.spice.log; exit 1; }
	$(UNWRAP) $(BUILD)/az1.raw.spice > $(BUILD)/az1.spice
	grep -q '^.subckt az1 vdd vss inp inn out ibias$$' $(BUILD)/az1.spice
	grep -q '^.ends$$' $(BUILD)/az1.spice
	for bench in $(BENCHES); do \
		( cd $(DESIGN) && xschem -n -s -q -x --rcfile $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc \
			--tcl 'set undo_type memory' -o $(CURDIR)/$(BUILD) -N tb_az1_$$bench.spice tb_az1_$$bench.sch ) \
			> $(BUILD)/tb_az1_$$bench.log 2>&1; \
		code=$$?; \
		if [ $$code -ne 0 ] && [ $$code -ne 10 ]; then cat $(BUILD)/tb_az1_$$bench.log; exit 1; fi; \
		grep -q '^xdut vdd vss inp inn out ibias az1$$' $(BUILD)/tb_az1_$$bench.spice \
			&& ! grep -q 'IS MISSING' $(BUILD)/tb_az1_$$bench.spice \
			&& grep -q '^\.endc$$' $(BUILD)/tb_az1_$$bench.spice \
			&& grep -q '^\.end$$' $(BUILD)/tb_az1_$$bench.spice \
			|| { echo "xschem: tb_az1_$$bench.spice is incomplete"; exit 1; }; \
		echo "xschem: wrote $(BUILD)/tb_az1_$$bench.spice"; \
	done

# Each cell is one Magic process for its GDS and one for its abstract, with its netlist from xschem;
# the cells run side by side over the cores.
cells:
	$(MAKE) --no-print-directory -j$(JOBS) $(CELLS:%=cell-%)

cell-%: lef-% netlist-%
	@echo "cell: built $*"

gds-%:
	mkdir -p $(BUILD)
	LAYOUT_SCRIPT=$(DESIGN)/$*.tcl CELL=$* GDS=$(BUILD)/$*.gds \
		$(MAGIC) arnsize/tcl/magic_gds.tcl > $(BUILD)/$*.gds.log 2>&1 \
		|| { tail -20 $(BUILD)/$*.gds.log; exit 1; }
	grep '^magic' $(BUILD)/$*.gds.log
	test -s $(BUILD)/$*.gds

# Magic writes the abstract without a title, so one is put first to name its generator.
lef-%: gds-%
	GDS=$(BUILD)/$*.gds CELL=$* LEF=$(BUILD)/$*.lef.raw \
		$(MAGIC) arnsize/tcl/magic_lef.tcl > $(BUILD)/$*.lef.log 2>&1 \
		|| { tail -20 $(BUILD)/$*.lef.log; exit 1; }
	test -s $(BUILD)/$*.lef.raw
	{ echo "# $*: LEF abstract written by Magic 8.3 (lef write) from the GDS of $(DESIGN)/$*.tcl, do not edit"; \
	  cat $(BUILD)/$*.lef.raw; } > $(BUILD)/$*.lef
	echo "lef: wrote $(BUILD)/$*.lef"

netlist-%:
	mkdir -p $(BUILD) $(HOME)/.xschem
	$(XSCHEM) -o $(BUILD) -N $*.raw.spice $(DESIGN)/$*.sch > $(BUILD)/$*.spice.log 2>&1 \
		|| { cat $(BUILD)/$*.spice.log; exit 1; }
	$(UNWRAP) $(BUILD)/$*.raw.spice > $(BUILD)/$*.spice
	grep -q '^.subckt $* ' $(BUILD)/$*.spice
	grep -q '^.ends$$' $(BUILD)/$*.spice
	echo "xschem: wrote $(BUILD)/$*.spice"

# the project's own layout rule check on every cell that it covers
layout-check:
	for cell in $(CHECKED); do $(ARNSIZE) layout-check $(BUILD)/$$cell.gds --cell $$cell || exit 1; done

# pictures of the cells for the user guide, from the GDS that make az1 built
pictures:
	for cell in $(CELLS); do $(ARNSIZE) picture $(BUILD)/$$cell.gds --cell $$cell --out doc/layout/$$cell.png || exit 1; done

# The predictions against the schematic's own runs, and the rows that signoff sim misses on it;
# signoff sim exits 1 when a row is missed, so its log, not its code, tells a crash.
check:
	mkdir -p $(BUILD)
	for bench in $(BENCHES); do \
		signoff sim signoff/az1.toml $$bench --schematic > $(BUILD)/signoff_sim_$$bench.txt 2>&1; \
		code=$$?; \
		if [ $$code -gt 1 ]; then cat $(BUILD)/signoff_sim_$$bench.txt; exit 1; fi; \
		echo "signoff sim: $$bench exited $$code, log $(BUILD)/signoff_sim_$$bench.txt"; \
	done
	$(ARNSIZE) check $(DESIGN)/az1.sizes.yaml --report $(BUILD)/az1.check.txt \
		--signoff-sim $(foreach bench,$(BENCHES),$(BUILD)/signoff_sim_$(bench).txt)

signoff:
	signoff run signoff/az1.toml

# the buffer's noise model beside the paper's figures, with its plot
noise-model:
	$(ARNSIZE) noise-model --table --plot build/noise_model/duty.png

pytest:
	$(PYTHON) -m pytest -q

# every stage, timed
test:
	@TIMEFORMAT='stage %%s: %R s wall, %U s user, %S s system'; \
	for stage in tables size views netlists cells layout-check noise-model pytest check signoff; do \
		echo "== stage $$stage"; \
		TIMEFORMAT="stage $$stage: %R s wall, %U s user, %S s system"; \
		time $(MAKE) --no-print-directory $$stage || exit 1; \
	done
	@echo "== open items (signoff/pending)"
	@grep -v '^#' signoff/pending | grep -v '^$$' || true
