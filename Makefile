# DOSE library build

CELLS := dose_stinv_1 dose_stnand2_1 dose_stnor2_1 dose_maj3_1 dose_dlxtp_st_1 dose_stbuf_2 dose_dlxtp_dice_1
LIB_CELLS := dose_stinv_1 dose_stnand2_1 dose_stnor2_1 dose_maj3_1 dose_stbuf_2 dose_dlxtp_st_1 dose_dlxtp_dice_1
TYPICAL_LIB := lib/dose__tt_025C_1v80.lib
PDK ?= sky130A
PYTHON_EXE ?= python3
VIEWS := build/views
GDS := build/gds
PLATFORM = $(FLOW_HOME)/platforms/sky130hs
MAGICRC = $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
VIEW_DIRS := cdl mag lef verilog
SPEC := build/signoff/dose/spec
REFERENCE := build/reference
REFERENCES = $(sort $(shell awk '$$1 == "reference" { print $$2 }' cells/*.tcl))

BLOCK := build/block
BLOCK_RESULTS := $(BLOCK)/results/sky130hs/tmr4/base
BLOCK_FLOW = $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/block/config.mk \
    WORK_HOME=$(CURDIR)/$(BLOCK) NUM_CORES=$(shell nproc)
BLOCK_CELL_GDS = $(PLATFORM)/gds/sky130_fd_sc_hs.gds $(foreach cell,$(CELLS),$(GDS)/$(cell).gds)

.PHONY: all views build-views lib build-lib rules build-rules test unit signoff kit-check clean block build-block \
    references

all: views

kit-check:
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set"; exit 1; }
	@test -n "$(FLOW_HOME)" || { echo "FLOW_HOME is not set"; exit 1; }
	@test -f "$(MAGICRC)" || { echo "Magic set-up not found: $(MAGICRC)"; exit 1; }

# build every view into build/, then copy the committed ones
views: build-views
	for dir in $(VIEW_DIRS); do mkdir -p $$dir && cp $(VIEWS)/$$dir/* $$dir/; done

build-views: kit-check
	rm -rf $(VIEWS) $(GDS)
	tclsh tcl/views.tcl -liberty $(TYPICAL_LIB) $(VIEWS) $(CELLS)
	DOSE_OUT=$(VIEWS) DOSE_GDS=$(GDS) DOSE_CELLS="$(CELLS)" \
	    magic -dnull -noconsole -rcfile $(MAGICRC) layout/draw.tcl </dev/null

# extract the hs reference cell of every device table, for the VTC bench
references: kit-check
	rm -rf $(REFERENCE)
	mkdir -p $(REFERENCE)
	DOSE_REFERENCE_GDS=$(PLATFORM)/gds/sky130_fd_sc_hs.gds DOSE_REFERENCE_CELLS="$(REFERENCES)" \
	    DOSE_REFERENCE_OUT=$(CURDIR)/$(REFERENCE) \
	    magic -dnull -noconsole -rcfile $(MAGICRC) layout/extract_reference.tcl </dev/null > $(REFERENCE)/extract.log 2>&1 \
	    || { grep -v '^Reading "' $(REFERENCE)/extract.log; exit 1; }
	@grep '^extract_reference:' $(REFERENCE)/extract.log

# characterise the extracted gates, copy the committed libraries, then
# rewrite the views so that their specify delays follow the new tt library
lib: build-views build-lib
	mkdir -p lib && cp build/lib/*.lib lib/
	$(MAKE) --no-print-directory views

build-lib: kit-check
	rm -rf build/lib build/characterise
	signoff extract signoff/dose.toml $(LIB_CELLS)
	tclsh dose.tcl characterise -cells "$(LIB_CELLS)" -out build/lib -folder build/characterise

# the TMR block: the views, and the tt Liberty if build/lib lacks it, then
# the OpenROAD flow on sky130hs and Magic's stream-out of its DEF
block: build-views
	@test -f build/lib/dose__tt_025C_1v80.lib || $(MAKE) --no-print-directory build-lib
	$(MAKE) --no-print-directory build-block

build-block: kit-check
	rm -rf $(BLOCK)
	$(BLOCK_FLOW)
	DOSE_BLOCK_CELLS="$(abspath $(BLOCK_CELL_GDS))" DOSE_BLOCK_TLEF=$(PLATFORM)/lef/sky130_fd_sc_hs.tlef \
	    DOSE_BLOCK_DEF=$(CURDIR)/$(BLOCK_RESULTS)/6_final.def DOSE_BLOCK_TOP=tmr4 \
	    DOSE_BLOCK_GDS=$(CURDIR)/$(BLOCK)/tmr4.gds \
	    magic -dnull -noconsole -rcfile $(MAGICRC) block/gds.tcl </dev/null > $(BLOCK)/gds.log 2>&1 \
	    || { cat $(BLOCK)/gds.log; exit 1; }
	@tail -1 $(BLOCK)/gds.log

# the rule table is committed; build-rules writes a fresh copy for comparison
rules: build-rules
	cp build/rules.tcl layout/rules.tcl

build-rules: kit-check
	mkdir -p build
	$(PYTHON_EXE) layout/make_rules.py --lef $(PLATFORM)/lef/sky130_fd_sc_hs_merged.lef \
	    --tlef $(PLATFORM)/lef/sky130_fd_sc_hs.tlef --gds $(PLATFORM)/gds/sky130_fd_sc_hs.gds \
	    --out build/rules.tcl

unit:
	tclsh tests/all.tcl -times build/test_times.txt

signoff:
	signoff run signoff/dose.toml -v

# the README's test command; CI runs it. The block comes before the unit
# stage, whose block and timing tests read it. The numpy stage recomputes
# the SNM of the curves that the sign-off bench wrote at tt.
test:
	@rm -f build/stages.txt
	@tests/stage rules $(MAKE) --no-print-directory build-rules
	@tests/stage views $(MAKE) --no-print-directory build-views
	@tests/stage references $(MAKE) --no-print-directory references
	@tests/stage lib $(MAKE) --no-print-directory build-lib
	@tests/stage block $(MAKE) --no-print-directory build-block
	@tests/stage unit tclsh tests/all.tcl -times build/test_times.txt
	@tests/stage signoff signoff run signoff/dose.toml -v
	@tests/stage numpy $(PYTHON_EXE) tests/snm_check.py $(SPEC)/dose_stinv_1/tt/vtc $(SPEC)/dose_maj3_1/tt/vtc

clean:
	rm -rf build
