# Stock ORFS design configuration of the sequencer; logic/flow.sh sets LOGIC_DIR and KIT_LIB
export DESIGN_NAME = cpr_wake_seq
export DESIGN_NICKNAME = cpr_wake_seq
export PLATFORM = sky130hd

export VERILOG_FILES = $(LOGIC_DIR)/cpr_wake_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(LOGIC_DIR)/cpr_wake_seq.sdc

# slow and fast corners, both repaired
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan wide enough for two met4 and met5 straps
export DIE_AREA = 0 0 70 70
export CORE_AREA = 10 10 60 60
export PLACE_DENSITY = 0.5
