# ----------------------------------------------------------------------------
# config.mk
# The SS-LMS engine in the kit's stock OpenROAD flow (sky130hd)
# ----------------------------------------------------------------------------
# Read by $(FLOW_HOME)/Makefile through DESIGN_CONFIG; flow/flow.tcl sets
# KOLWEAVE_ROOT and WORK_HOME (build/flow) before it calls the flow.

export DESIGN_NAME     = sslms_engine
export DESIGN_NICKNAME = sslms_engine
export PLATFORM        = sky130hd

export VERILOG_FILES = $(KOLWEAVE_ROOT)/rtl/sslms_engine.sv
export SDC_FILE      = $(KOLWEAVE_ROOT)/flow/engine.sdc
# the SystemVerilog front end that Yosys carries, for always_ff and casts
export SYNTH_HDL_FRONTEND = slang

# Slow and fast corners at the specification's supply and temperature ends
# (1.62 to 1.98 V, -40 to 85 C): the nearest Liberty views the kit ships.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# About 150 ports on a block of a few hundred cells: the pins set the die.
export DIE_AREA  = 0 0 160 160
export CORE_AREA = 10 10 150 150
export PLACE_DENSITY = 0.4
