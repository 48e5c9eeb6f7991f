# alabq_sar on sky130hd

export DESIGN_NAME = alabq_sar
export PLATFORM    = sky130hd

export VERILOG_FILES      = $(DESIGN_DIR)/../rtl/alabq_sar.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(DESIGN_DIR)/constraint.sdc

# Synthesis
# The flow takes abc's period from a literal -period in the SDC, and this SDC
# uses a variable, so the period is given here in ps.
export SYNTH_ARGS             = -noabc
export ABC_CLOCK_PERIOD_IN_PS = 50000

# Floorplan
# A core about 49 um square holds one VDD and one VSS strap of the stock grid on
# met4 and on met5, and leaves room for the 14 pins on its edges.
export DIE_AREA      = 0 0 60 60
export CORE_AREA     = 5.52 5.44 54.74 54.4
export PLACE_DENSITY = 0.35

# Timing corners
# The specification spans 1.62 to 1.98 V and -40 to 85 C. The slow corner is ss
# at 1.60 V and -40 C, because at that supply the kit's cells are slower cold than
# at 100 C (dfrtp_1 and nand2_1 both). The fast corner is ff at 1.95 V and -40 C,
# the highest supply the kit has a view for, and cold gives the fastest flops.
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Repair
export HOLD_SLACK_MARGIN = 0.1
