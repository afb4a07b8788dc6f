# OpenROAD flow configuration of the 4-bit TMR register on sky130hs
#
# Run it through `make block` from the repository root, which builds the
# views and Liberty that it reads and keeps every result under build/block/.

DOSE_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
DOSE_BUILD ?= $(DOSE_ROOT)/build
DOSE_CELLS := dose_stinv_1 dose_stnand2_1 dose_stnor2_1 dose_maj3_1 dose_dlxtp_st_1 dose_stbuf_2 dose_dlxtp_dice_1

export DESIGN_NAME = tmr4
export DESIGN_NICKNAME = tmr4
export PLATFORM = sky130hs

export VERILOG_FILES = $(DOSE_ROOT)/block/tmr4.v
export SDC_FILE = $(DOSE_ROOT)/block/tmr4.sdc

# The library's own views from the build: LEF and GDS from make build-views,
# the tt Liberty from make build-lib. A missing file stops the flow here.
export ADDITIONAL_LEFS = $(foreach cell,$(DOSE_CELLS),$(DOSE_BUILD)/views/lef/$(cell).lef)
export ADDITIONAL_GDS = $(foreach cell,$(DOSE_CELLS),$(DOSE_BUILD)/gds/$(cell).gds)
export ADDITIONAL_LIBS = $(DOSE_BUILD)/lib/dose__tt_025C_1v80.lib
$(foreach file,$(ADDITIONAL_LEFS),$(if $(wildcard $(file)),,$(error block/config.mk: the LEF $(file) does not exist; run make build-views)))
$(foreach file,$(ADDITIONAL_GDS),$(if $(wildcard $(file)),,$(error block/config.mk: the GDS $(file) does not exist; run make build-views)))
$(foreach file,$(ADDITIONAL_LIBS),$(if $(wildcard $(file)),,$(error block/config.mk: the Liberty $(file) does not exist; run make build-lib)))

# Every hs cell is don't-use except the tap and fill cells, so that the
# block holds DOSE cells and only the hs cells that carry no devices.
HS_LIBERTY := $(FLOW_HOME)/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib
HS_CELLS := $(shell sed -n 's/^ *cell *( *"\{0,1\}\(sky130_fd_sc_hs__[A-Za-z0-9_]*\)"\{0,1\} *).*/\1/p' $(HS_LIBERTY))
$(if $(HS_CELLS),,$(error block/config.mk: no cells read from $(HS_LIBERTY)))
export DONT_USE_CELLS = $(filter-out sky130_fd_sc_hs__tapvpwrvgnd_1 sky130_fd_sc_hs__fill_%,$(HS_CELLS))

# dose_stbuf_2 is the only buffer: for port buffering, repair and the clock tree
export MIN_BUF_CELL_AND_PORTS = dose_stbuf_2 A X
export CTS_BUF_LIST = dose_stbuf_2

# The block has no constants, so no tie cells
export SKIP_REPAIR_TIE_FANOUT = 1

# A core of 100 um on a side, which the met4 and met5 power straps need,
# 10 um inside the die
export DIE_AREA = 0 0 120 120
export CORE_AREA = 10 10 110 110

export PRE_FLOORPLAN_TCL = $(DOSE_ROOT)/block/dont_touch.tcl

# fixed seed of the detailed router
export OR_SEED = 1

# The clock tree starts at each bit's buffered GATE. The structural GATE
# buffers are don't-touch, and a tree from the GATE port would have to
# rewire their inputs, which OpenROAD refuses (ODB-0370).
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -buf_list dose_stbuf_2 -clk_nets {gate_bit0 gate_bit1 gate_bit2 gate_bit3}
