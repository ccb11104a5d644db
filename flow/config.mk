# OpenROAD-flow-scripts configuration of the Jerit sequencer (rtl/jerit_seq.sv) on sky130hd.
# Used by flow/run.sh: make -C $FLOW_HOME DESIGN_CONFIG=<this file> WORK_HOME=build/flow (absolute).
# Paths count from this file's folder, so a copy of the project builds from its own sources.
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
ROOT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))

export DESIGN_NAME     = jerit_seq
export DESIGN_NICKNAME = jerit_seq
export PLATFORM        = sky130hd

# The RTL as synth/seq.ys reads it: the kit-cell wrappers with JERIT_SKY130, through the slang frontend
export VERILOG_FILES      = $(ROOT_DIR)/rtl/jerit_seq_cells.sv $(ROOT_DIR)/rtl/jerit_seq.sv
export SYNTH_HDL_FRONTEND = slang
export VERILOG_DEFINES    = -D JERIT_SKY130
export SDC_FILE           = $(FLOW_DIR)/jerit_seq.sdc
# ABC maps with the typical Liberty file; the slow corner's cells are about 2.3 times slower, so the 2 ns
# period there is about 0.85 ns at typical: mapped for that delay, the logic stays at two levels or so
export ABC_CLOCK_PERIOD_IN_PS = 850
# At the slow corner the 2 ns period leaves about 0.6 ns of logic between two flip-flops, two or three
# inverting stages. Synthesis and repair are kept to single-stage inverting gates (NAND, NOR2, AOI, OAI) and
# inverters and buffers: gates with three or four pfets in series (NOR3, NOR4, OAI with three OR inputs), the
# two-stage non-inverting gates (AND, OR, AO, OA: a weak first stage into an output inverter; an or2_4 took
# 0.58 ns and a nor4bb_4 0.89 ns there, against about 0.2 ns for a NAND or a NOR2), and the majority, XOR and
# multiplexer gates are left out, and the enable and scan flip-flops (their setup is twice a plain one's)
export DONT_USE_CELLS += sky130_fd_sc_hd__nor3* sky130_fd_sc_hd__nor4* sky130_fd_sc_hd__o31* sky130_fd_sc_hd__o311* \
  sky130_fd_sc_hd__o41* sky130_fd_sc_hd__o32* sky130_fd_sc_hd__o2111* sky130_fd_sc_hd__maj3* \
  sky130_fd_sc_hd__xor* sky130_fd_sc_hd__xnor* sky130_fd_sc_hd__a2bb2o* sky130_fd_sc_hd__o2bb2* \
  sky130_fd_sc_hd__and2_* sky130_fd_sc_hd__and2b* sky130_fd_sc_hd__and3* sky130_fd_sc_hd__and4* \
  sky130_fd_sc_hd__or2_* sky130_fd_sc_hd__or2b* sky130_fd_sc_hd__or3* sky130_fd_sc_hd__or4* \
  sky130_fd_sc_hd__a21o_* sky130_fd_sc_hd__a21bo* sky130_fd_sc_hd__a22o_* sky130_fd_sc_hd__a31o* \
  sky130_fd_sc_hd__a32o* sky130_fd_sc_hd__a41o* sky130_fd_sc_hd__a211o_* sky130_fd_sc_hd__a221o* \
  sky130_fd_sc_hd__a311o* sky130_fd_sc_hd__a2111o* sky130_fd_sc_hd__o21a_* sky130_fd_sc_hd__o21ba* \
  sky130_fd_sc_hd__o22a_* sky130_fd_sc_hd__o211a* sky130_fd_sc_hd__o221a* sky130_fd_sc_hd__mux* \
  sky130_fd_sc_hd__edfxtp* sky130_fd_sc_hd__edfxbp* sky130_fd_sc_hd__sdf*

# Two Liberty corners, timed and repaired together: slow (ss, -40 C, 1.60 V) and fast (ff, 100 C, 1.95 V)
SC_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib

# 95 cells, 990 um2 after synthesis: a 60 um square die, a core of 49.7 x 49.0 um (about half used after
# repair), on the unithd site grid (0.46 x 2.72 um)
export DIE_AREA  = 0 0 59.8 59.84
export CORE_AREA = 5.06 5.44 54.74 54.4

# Placement without the timing-driven repair: at the slow corner its buffers on the input nets (0.25 to 0.35 ns
# each) cost more than the wire they drive; timing is repaired once the tree exists (flow/post_cts.tcl)
export GPL_TIMING_DRIVEN = 0
# Setup repair by removing buffers, sizing and pin swaps only: at the slow corner each buffer it inserts costs
# 0.25 to 0.4 ns, more than the load it takes off a path of two or three gates (the logic is mapped by hand
# where it counts: rtl/jerit_seq_cells.sv)
export SETUP_MOVE_SEQUENCE = unbuffer,sizeup,swap

# The clock gates and the delay cells that the RTL instantiates keep their cell and size
export PRE_FLOORPLAN_TCL = $(FLOW_DIR)/dont_touch.tcl

# Repair hold to 50 ps beyond the derated fast corner, so that the sign-off timing, one corner at a
# time with its own extraction, keeps a margin; setup to the slack itself
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.0
export TNS_END_PERCENT    = 100

export NUM_CORES = 2

# The tree is built without non-default rules: repair_timing after it stops with ODB-0445 otherwise
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -apply_ndr none

# Port buffers of the kit's plain buffer (left to itself, buffer_ports picked a clock-delay buffer)
export BUFFER_PORTS_ARGS = -inputs -outputs -buffer_cell sky130_fd_sc_hd__buf_2

# Timing is repaired once the tree exists, against port budgets from its mean arrival (flow/post_cts.tcl)
export SKIP_CTS_REPAIR_TIMING = 1
export JERIT_SDC    = $(FLOW_DIR)/jerit_seq.sdc
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
