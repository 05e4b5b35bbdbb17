# OpenROAD-flow-scripts platform for the stscl cells (STSCL, 1.0 V) on sky130A, beside the
# kit's sky130_fd_sc_hd tap and fill cells.  Use it from a design config:
#
#   export PLATFORM      = stscl
#   export PLATFORM_DIR  = <this repository>/platform/stscl
#   export SYNTH_NETLIST_FILES = build/synth/<TOP>/<TOP>.v    (from `make synth`; ORFS does not synthesise)
#
# and run `make -f $FLOW_HOME/Makefile DESIGN_CONFIG=<that config.mk>`; `python -m stscl.flow.orfs <TOP>`
# writes such a config and runs it (README: "Using the library in your flow").
# Needs `make` first (the cells' GDS and the detailed LEF in build/platform/, see stscl/flow/orfs.py).
# Kit files are read from $PDK_ROOT, never copied.
export PROCESS = 130
STSCL_HOME  ?= $(abspath $(PLATFORM_DIR)/../..)
STSCL_BUILD ?= $(STSCL_HOME)/build
HD_DIR       = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd

#-----------------------------------------------------
# Tech/Libs
# ----------------------------------------------------
export TECH_LEF = $(HD_DIR)/techlef/sky130_fd_sc_hd__nom.tlef
export SC_LEF   = $(HD_DIR)/lef/sky130_fd_sc_hd.lef
# our cells: the detailed abstract (real li1/met1 obstructions; the library's hidden LEF leaves
# some li1 pins without an access point, stscl/flow/views.py:detailed_lef)
export ADDITIONAL_LEFS += $(STSCL_BUILD)/platform/stscl_cells.lef
# hd's Liberty only for its tap/fill cells (all hd cells are dont_use below); ours at 1.0 V
export LIB_FILES = $(HD_DIR)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib \
                   $(STSCL_HOME)/views/lib/stscl__tt_025C_1v00.lib \
                   $(ADDITIONAL_LIBS)
export GDS_FILES = $(HD_DIR)/gds/sky130_fd_sc_hd.gds \
                   $(sort $(wildcard $(STSCL_BUILD)/platform/gds/*.gds)) \
                   $(ADDITIONAL_GDS)
ifeq ($(wildcard $(STSCL_BUILD)/platform/stscl_cells.lef),)
  $(error [stscl] $(STSCL_BUILD)/platform/stscl_cells.lef missing: run `make platform` in $(STSCL_HOME))
endif

# The STSCL domain is 1.0 V: no hd logic cell belongs in it (hd is characterised at 1.8 V).
# The resizer still needs a buffer cell to start, so hd's cells stay in the library, but every
# net a cell of ours touches is dont_touch (dont_touch.tcl): nothing is buffered, split or
# resized there, and stscl/flow/orfs.py checks that the routed netlist holds the synthesised
# instances and no hd logic cell.  Our cells are not dont_use: each has a user_function_class
# of its own level family (plain and SFB never swap).  Pin swapping (A_P with B_P alone would
# break a pair), gate cloning and timing-driven placement (virtual buffering) are off.
export DONT_USE_CELLS += sky130_fd_sc_hd__probe_p_8 sky130_fd_sc_hd__probec_p_8
export GPL_TIMING_DRIVEN = 0
export SKIP_PIN_SWAP = 1
export SKIP_GATE_CLONING = 1
export FILL_CELLS ?= sky130_fd_sc_hd__fill_1 sky130_fd_sc_hd__fill_2 sky130_fd_sc_hd__fill_4 sky130_fd_sc_hd__fill_8
export TAP_CELL_NAME = sky130_fd_sc_hd__tapvpwrvgnd_1

# -----------------------------------------------------
#  Synthesis: done by `make synth` (stscl/synth); the netlist is given as SYNTH_NETLIST_FILES
# -----------------------------------------------------
export TIEHI_CELL_AND_PORT = sky130_fd_sc_hd__conb_1 HI
export TIELO_CELL_AND_PORT = sky130_fd_sc_hd__conb_1 LO
export MIN_BUF_CELL_AND_PORTS = sky130_fd_sc_hd__buf_4 A X
export ABC_DRIVER_CELL = sky130_fd_sc_hd__buf_1
export ABC_LOAD_IN_FF = 5

# -----------------------------------------------------
#  Floorplan: unithd rows; our cells are double height (unithddbl)
# -----------------------------------------------------
export PLACE_SITE = unithd
export ADDITIONAL_SITES ?= unithddbl
export IO_PLACER_H ?= met3
export IO_PLACER_V ?= met2
export MAKE_TRACKS ?= $(PLATFORM_DIR)/make_tracks.tcl
export PDN_TCL ?= $(PLATFORM_DIR)/pdn.tcl
export TAPCELL_TCL ?= $(PLATFORM_DIR)/tapcell.tcl
# tap columns aligned across the rows, STSCL_TAP_PITCH um apart (stscl/flow/orfs.py derives it
# from the netlist's cells and checks LU.2 cell by cell, stscl/flow/taps.py); left empty,
# tapcell.tcl derives it from the widest cell placed; bias cells are pre-placed (tapcell.tcl)
export STSCL_TAP_PITCH ?=
export PRE_FLOORPLAN_TCL ?= $(PLATFORM_DIR)/dont_touch.tcl
# the clock tree is the library's own (make synth): CTS runs without the clocks (cts_pre.tcl),
# which are read back after it (cts_post.tcl)
export PRE_CTS_TCL ?= $(PLATFORM_DIR)/cts_pre.tcl
export POST_CTS_TCL ?= $(PLATFORM_DIR)/cts_post.tcl
# Bias clusters stay as `make synth` made them (at most 16 cells per bias cell, the number the
# Liberty is characterised with).  A large block may reconnect every gate to the nearest bias cell
# after global placement (shorter VBN/VBP nets; the 200-gate block routed only so) with
#   export POST_GLOBAL_PLACE_TCL = $(STSCL_HOME)/stscl/flow/tcl/bias.tcl
# at the price of uneven clusters (synth_alu: 6..21 cells per bias cell).
# a port net is a CMOS net of a converter at 1.0 V: no hd buffer either
export DONT_BUFFER_PORTS = 1
export SKIP_REPAIR_TIE_FANOUT ?= 1
export MATCH_CELL_FOOTPRINT = 0

#---------------------------------------------------------
# Place / route
# --------------------------------------------------------
# Antennas: OpenROAD's repair_antennas hops layers, then connects the kit's antenna diode
# (sky130_fd_sc_hd__diode_2) to a net still over its ratio, after global and after detailed
# routing.  Every net of our cells is dont_touch (above), which stops a diode's connection, so the
# nets are opened for those two steps only (antenna_open.tcl) and closed after them
# (antenna_close.tcl; after detailed routing the repair loop is the platform's own, antenna_drt.tcl,
# which turns each new diode to its row before routing it).  Nothing else may change the netlist meanwhile: no incremental repair after
# global routing (it would buffer), no power recovery (antenna_open.tcl checks both).  A diode adds
# its junction to one rail (reports/antenna_diode.md); the sign-off's OpenROAD check_antennas and
# Magic antennacheck must find no violation left (stscl/flow/antenna.py).
export SKIP_INCREMENTAL_REPAIR = 1
export RECOVER_POWER = 0
export PRE_GLOBAL_ROUTE_TCL ?= $(PLATFORM_DIR)/antenna_open.tcl
export POST_GLOBAL_ROUTE_TCL ?= $(PLATFORM_DIR)/antenna_close.tcl
export POST_DETAIL_ROUTE_TCL ?= $(PLATFORM_DIR)/antenna_drt.tcl
export SKIP_ANTENNA_REPAIR_POST_DRT = 1
export PLACE_DENSITY ?= 0.55
export MIN_ROUTING_LAYER ?= met1
export MIN_CLK_ROUTING_LAYER ?= met3
export MAX_ROUTING_LAYER ?= met4
export FASTROUTE_TCL ?= $(PLATFORM_DIR)/fastroute.tcl
export RCX_RULES ?= $(FLOW_HOME)/platforms/sky130hd/rcx_patterns.rules
# ORFS's sky130hd.lyt with every DEF pin also drawn on its metal (stscl/flow/orfs.py:write_lyt)
export KLAYOUT_TECH_FILE ?= $(STSCL_BUILD)/platform/stscl.lyt

# ---------------------------------------------------------
#  IR drop: not analysed.  A gate draws 10 nA (a 16-gate cluster 0.2 uA: microvolts on met1),
#  and PSM takes the li1 VNB tap pins of scl_replica_bias, joined to VGND inside the cell, for
#  open pins (PSM-0069).
# ---------------------------------------------------------
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =
