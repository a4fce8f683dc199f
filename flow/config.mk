export DESIGN_NAME = csi_sequencer
export PLATFORM    = sky130hd

PROJECT_HOME := $(abspath $(dir $(DESIGN_CONFIG))/..)
export WORK_HOME = $(PROJECT_HOME)/build/flow

export VERILOG_FILES = $(PROJECT_HOME)/rtl/csi_sequencer.sv
export SDC_FILE      = $(PROJECT_HOME)/flow/constraint.sdc
export IO_CONSTRAINTS = $(PROJECT_HOME)/flow/pins.tcl

# The ss library at -40 C is the slower of the two ss 1.60 V libraries (temperature
# inversion), so it bounds setup over the full temperature range.
LIBERTY_HOME = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY_HOME)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_HOME)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Keep the delay gates out of the netlist, because dlygate4sd3_1 fails the
# kit model check at ss -40 C and the routed netlist is simulated later.
export DONT_USE_CELLS += sky130_fd_sc_hd__dlygate4sd1_1 \
                         sky130_fd_sc_hd__dlygate4sd2_1 \
                         sky130_fd_sc_hd__dlygate4sd3_1

# floorplan, a narrow strip of 84 sites by 44 rows around a core of 66 sites by 40 rows
export DIE_AREA  = 0 0 38.64 119.68
export CORE_AREA = 4.14 5.44 34.50 114.24
export PLACE_DENSITY = 0.50

export TNS_END_PERCENT = 100
export NUM_CORES = 2

# every phase leaves the block straight from its flip-flop, with no port buffer between them
export DONT_BUFFER_PORTS = 1
