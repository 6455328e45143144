# ------------------------------------------------------------------------------
# config.mk   restrobe_ctrl on sky130hd, stock OpenROAD flow
# ------------------------------------------------------------------------------
# Read by the flow's Makefile through flow/run.sh, which sets RESTROBE_ROOT.

export DESIGN_NAME     = restrobe_ctrl
export DESIGN_NICKNAME = restrobe_ctrl
export PLATFORM        = sky130hd

#---- sources --------------------------------------------------------------------
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(addprefix $(RESTROBE_ROOT)/rtl/, \
                              ring_meter.sv cal_seq.sv ctrl_regs.sv host_port.sv restrobe_ctrl.sv)
# clk_half's gate: the platform's map file gives OPENROAD_CLKGATE the kit's dlclkp
export VERILOG_DEFINES    = -D OPENROAD_CLKGATE
export SDC_FILE           = $(RESTROBE_ROOT)/flow/restrobe_ctrl.sdc
# the post-CTS script sources the SDC again (SDC_FILE is unset by then)
export RESTROBE_SDC       = $(SDC_FILE)

#---- corners: slow and fast Liberty, timed together -----------------------------
LIB_DIR                 = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS          = slow fast
export SLOW_LIB_FILES   = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES   = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

#---- floorplan --------------------------------------------------------------------
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

#---- timing repair: after the tree, on the SDC read again ------------------------
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(RESTROBE_ROOT)/flow/post_cts.tcl
export HOLD_SLACK_MARGIN      = 0.05
export TNS_END_PERCENT        = 100

#---- slack by corner and crossing, after the final report ------------------------
export POST_FINAL_REPORT_TCL = $(RESTROBE_ROOT)/flow/corners.tcl
