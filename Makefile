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

.PHONY: az1 test tables size views netlists pair pair-gds pair-lef pair-netlist check signoff pytest noise-model

BENCHES := op ac noise offset

# main job: tables for the target, sizes and views, then the netlists and the pair's layout and abstract
az1: tables
	$(ARNSIZE) size $(TARGET) --out $(DESIGN) --report $(BUILD)/az1.prediction.txt
	$(ARNSIZE) views $(DESIGN)/az1.sizes.yaml
	$(MAKE) netlists pair
	cp $(BUILD)/$(PAIR).lef $(DESIGN)/$(PAIR).lef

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

pair: pair-gds pair-lef pair-netlist

pair-gds:
	mkdir -p $(BUILD)
	LAYOUT_SCRIPT=$(DESIGN)/$(PAIR).tcl CELL=$(PAIR) GDS=$(BUILD)/$(PAIR).gds \
		$(MAGIC) arnsize/tcl/magic_gds.tcl > $(BUILD)/$(PAIR).gds.log 2>&1 \
		|| { tail -20 $(BUILD)/$(PAIR).gds.log; exit 1; }
	grep '^magic' $(BUILD)/$(PAIR).gds.log
	test -s $(BUILD)/$(PAIR).gds

# Magic writes the abstract without a title, so one is put first to name its generator.
pair-lef: pair-gds
	GDS=$(BUILD)/$(PAIR).gds CELL=$(PAIR) LEF=$(BUILD)/$(PAIR).raw.lef \
		$(MAGIC) arnsize/tcl/magic_lef.tcl > $(BUILD)/$(PAIR).lef.log 2>&1 \
		|| { tail -20 $(BUILD)/$(PAIR).lef.log; exit 1; }
	test -s $(BUILD)/$(PAIR).raw.lef
	{ echo "# $(PAIR): LEF abstract written by Magic 8.3 (lef write) from the GDS of $(DESIGN)/$(PAIR).tcl, do not edit"; \
	  cat $(BUILD)/$(PAIR).raw.lef; } > $(BUILD)/$(PAIR).lef
	echo "lef: wrote $(BUILD)/$(PAIR).lef"

pair-netlist:
	mkdir -p $(BUILD) $(HOME)/.xschem
	$(XSCHEM) -o $(BUILD) -N $(PAIR).raw.spice $(DESIGN)/$(PAIR).sch > $(BUILD)/$(PAIR).spice.log 2>&1 \
		|| { cat $(BUILD)/$(PAIR).spice.log; exit 1; }
	$(UNWRAP) $(BUILD)/$(PAIR).raw.spice > $(BUILD)/$(PAIR).spice
	grep -q '^.subckt $(PAIR) ' $(BUILD)/$(PAIR).spice
	grep -q '^.ends$$' $(BUILD)/$(PAIR).spice
	echo "xschem: wrote $(BUILD)/$(PAIR).spice"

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
	for stage in tables size views netlists pair noise-model pytest check signoff; do \
		echo "== stage $$stage"; \
		TIMEFORMAT="stage $$stage: %R s wall, %U s user, %S s system"; \
		time $(MAKE) --no-print-directory $$stage || exit 1; \
	done
	@echo "== open items (signoff/pending)"
	@grep -v '^#' signoff/pending | grep -v '^$$' || true
