export DESIGN_NAME = omera_ctrl
export DESIGN_NICKNAME = omera_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(sort $(wildcard $(OMERA_ROOT)/rtl/*.sv))
export VERILOG_INCLUDE_DIRS = $(OMERA_ROOT)/rtl
export VERILOG_DEFINES = -DSKY130HD_CELLS
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(OMERA_ROOT)/flow/constraint.sdc

# The kit's full-adder cells take about 1 ns a bit at the slow corner: adders are left to ABC's gates.
export ADDER_MAP_FILE :=
export DONT_USE_CELLS += sky130_fd_sc_hd__maj3_1 sky130_fd_sc_hd__maj3_2 sky130_fd_sc_hd__maj3_4

# slow and fast cell corners, repaired together
SKY130HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.5
export HOLD_SLACK_MARGIN = 0.1

# The power grid puts a VDD strap at the core's right edge whenever the core's width leaves room for one, and
# the metal 3 pads of its vias then lie closer than the spacing rule to the metal 3 pins at the die's edge. A 3 um
# margin keeps every pin clear of them.
export CORE_MARGIN = 3

# two free sites between neighbouring cells, for metal 1 pin access
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# global routing's layer capacities
export FASTROUTE_TCL = $(OMERA_ROOT)/flow/fastroute.tcl

# timing repair after the tree is ours, with the SDC read again on the built tree
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(OMERA_ROOT)/flow/post_cts.tcl
export OMERA_SDC = $(SDC_FILE)

# one access point a pin and an antenna margin in global routing
export PRE_GLOBAL_ROUTE_TCL = $(OMERA_ROOT)/flow/pre_global_route.tcl
