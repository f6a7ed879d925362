# ROTAZ sequencer in the stock OpenROAD flow

# Read by $(FLOW_HOME)/Makefile through DESIGN_CONFIG (flow/flow.mk); paths count from this file's folder.
ROTAZ_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
ROTAZ_ROOT := $(abspath $(ROTAZ_FLOW)/..)
SC_HD_LIB  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME        = rotaz_seq
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(ROTAZ_ROOT)/rtl/rotaz_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(ROTAZ_FLOW)/constraint.sdc
# Keep the hand-chosen state code, as the project's own synthesis does: illegal codes 5..7 go to OFF as
# written. The stock flow otherwise recodes the state machine one-hot, with a set flop for OFF.
export SYNTH_ARGS         = -nofsm

# Timing and repair at two corners. Slow: ss at 1.60 V and -40 C lies 20 mV below the macro's slow corner
# (1.62 V, -40 C), so it is slower on every cell. Fast: ff at 1.95 V and 100 C is the file nearest the fast
# corner (1.98 V, 85 C); the 30 mV it lies low make its cells about 2 to 3% slower (inv_1 is 13% faster from
# 1.76 to 1.95 V in the kit's tables), which the SDC's 5% early derate covers. ff at -40 C is further off:
# its flops and clock buffers are 6% faster, its inverters 8% slower than at 100 C.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ff_100C_1v95.lib

# About 110 cells before fill: a small core, sized by utilisation.
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60

# Port buffers: buf_2, as the co-simulated form's output drivers (the stock choice was the delay cell
# clkdlybuf4s15_1). The outputs drive the lines to the core directly.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# Hold repaired to 0.1 ns above zero at the fast corner, so that routing's detours leave it positive.
export HOLD_SLACK_MARGIN = 0.1

# A fixed seed for the detailed router, so that CI repeats the run exactly.
export OR_SEED = 42

# The ungated clock net from port clk to the clock-gate cell stays bare: a cell on it would toggle at 10 MHz
# in power-down. The stock flow already skips it (buffer_ports leaves clock inputs alone; the tree builder
# skips a net of one sink); the dont-touch marks make that a rule rather than a default.
export PRE_FLOORPLAN_TCL = $(ROTAZ_FLOW)/keep_clk_bare.tcl
# and short: the clock gate goes beside the clock pin once the tree is built.
export POST_CTS_TCL = $(ROTAZ_FLOW)/place_clock_gate.tcl
