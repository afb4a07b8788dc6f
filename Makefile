# DOSE library build

CELLS := dose_stinv_1 dose_stnand2_1 dose_stnor2_1 dose_maj3_1 dose_dlxtp_st_1 dose_stbuf_2
LIB_CELLS := dose_stinv_1 dose_stnand2_1 dose_stnor2_1 dose_maj3_1 dose_stbuf_2 dose_dlxtp_st_1
TYPICAL_LIB := lib/dose__tt_025C_1v80.lib
PDK ?= sky130A
PYTHON_EXE ?= python3
VIEWS := build/views
GDS := build/gds
PLATFORM = $(FLOW_HOME)/platforms/sky130hs
MAGICRC = $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
VIEW_DIRS := cdl mag lef verilog
SPEC := build/signoff/dose/spec

.PHONY: all views build-views lib build-lib rules build-rules test unit signoff kit-check clean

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

# characterise the extracted gates, copy the committed libraries, then
# rewrite the views so that their specify delays follow the new tt library
lib: build-views build-lib
	mkdir -p lib && cp build/lib/*.lib lib/
	$(MAKE) --no-print-directory views

build-lib: kit-check
	rm -rf build/lib build/characterise
	signoff extract signoff/dose.toml $(LIB_CELLS)
	tclsh dose.tcl characterise -cells "$(LIB_CELLS)" -out build/lib -folder build/characterise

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

# the README's test command; CI runs it. The numpy stage recomputes the
# SNM of the curves that the sign-off bench wrote at tt.
test:
	@rm -f build/stages.txt
	@tests/stage rules $(MAKE) --no-print-directory build-rules
	@tests/stage views $(MAKE) --no-print-directory build-views
	@tests/stage lib $(MAKE) --no-print-directory build-lib
	@tests/stage unit tclsh tests/all.tcl -times build/test_times.txt
	@tests/stage signoff signoff run signoff/dose.toml -v
	@tests/stage numpy $(PYTHON_EXE) tests/snm_check.py $(SPEC)/dose_stinv_1/tt/vtc $(SPEC)/dose_maj3_1/tt/vtc

clean:
	rm -rf build
