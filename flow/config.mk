export DESIGN_NAME = insband_ctrl
export DESIGN_NICKNAME = insband_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/insband_ctrl.sv
export SDC_FILE = $(DESIGN_DIR)/insband_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# sized for the power grid's met4 and met5 pitch of about 27 um, not for the three cells
export DIE_AREA = 0 0 60 60
export CORE_AREA = 10 10 50 50

# the kit's hd libraries nearest the specification's 1.62 and 1.98 V. ss is slower at -40 C than at
# 100 C on this path, and ff at -40 C is the fastest
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# the kit's own cell gds, because the platform's copies of clkdlybuf4s15_1 and buf_16 fail Magic's
# licon.8a. the platform's config.mk sets GDS_FILES after this file, so it must be an override
override export GDS_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds
