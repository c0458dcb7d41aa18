# kagres wake-up sequencer through the kit's stock OpenROAD flow (ORFS, sky130hd).
# Read by $(FLOW_HOME)/Makefile as DESIGN_CONFIG; flow/run.sh gives WORK_HOME=build/flow.
export DESIGN_NAME     = sequencer
export DESIGN_NICKNAME = kagres_sequencer
export PLATFORM        = sky130hd

export VERILOG_FILES   = $(KAGRES_ROOT)/rtl/sequencer.sv
export SDC_FILE        = $(KAGRES_ROOT)/flow/constraint.sdc
export SYNTH_HIERARCHICAL = 0
# two threads: the machine's cores are shared, and a 40-cell block gains nothing from more
export NUM_CORES       = 2

# 10 registers (2 of sync, 5 of count, 3 outputs), 33 cells and 439 um2 after synthesis: a 50 um
# core holds them at a quarter full with room for pdn.tcl's straps; the 5 um ring carries the pins.
export DIE_AREA        = 0 0 60 60
export CORE_AREA       = 5 5 55 55
export PLACE_DENSITY   = 0.30

# Two Liberty corners, both in every repair and report (signoff help closing, "Every kit").
# slow: ss, 1.60 V, 100 C, below VDDD's 1.71 V floor and above the 85 C ceiling of the specification;
# fast: ff, 1.95 V, -40 C, above VDDD's 1.89 V ceiling: the kit's nearest views that bound the range.
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES  = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
# hold repaired with margin, so that the derated fast corner keeps some after routing
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# per-corner worst setup and hold slack written after the final report (flow/corner_slack.tcl)
export POST_FINAL_REPORT_TCL = $(KAGRES_ROOT)/flow/corner_slack.tcl
