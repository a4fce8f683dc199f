export DESIGN_NAME = csi_sequencer_2r
export PLATFORM    = sky130hd

PROJECT_HOME := $(abspath $(dir $(DESIGN_CONFIG))/../..)
export WORK_HOME = $(PROJECT_HOME)/build/flow_2r

export VERILOG_FILES = $(PROJECT_HOME)/rtl/csi_sequencer_2r.sv $(PROJECT_HOME)/rtl/csi_sequencer.sv
export SDC_FILE      = $(PROJECT_HOME)/flow/csi_sequencer_2r/constraint.sdc
export IO_CONSTRAINTS = $(PROJECT_HOME)/flow/csi_sequencer_2r/pins.tcl

# corners and cells as csi_sequencer
LIBERTY_HOME = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY_HOME)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_HOME)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export DONT_USE_CELLS += sky130_fd_sc_hd__dlygate4sd1_1 \
                         sky130_fd_sc_hd__dlygate4sd2_1 \
                         sky130_fd_sc_hd__dlygate4sd3_1

# floorplan, wide and low so that the twenty outputs fit on the bottom edge
export CORE_UTILIZATION  = 35
export CORE_ASPECT_RATIO = 0.5
export PLACE_DENSITY = 0.50

export TNS_END_PERCENT = 100
export NUM_CORES = 2

export DONT_BUFFER_PORTS = 1
