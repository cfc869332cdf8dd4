# jalcmx control logic, stock flow on ihp-sg13g2
FLOW_SOURCES := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT := $(abspath $(FLOW_SOURCES)/..)

export DESIGN_NAME = jalcmx_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/jalcmx_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_SOURCES)/jalcmx_ctrl.sdc
export ABC_CLOCK_PERIOD_IN_PS = 100000

# time and repair both Liberty corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# floorplan
# The core sits on the rows and the routing grid (0.48 by 3.78 um), and its margin of at least
# 17.6 um holds the platform's supply ring. The supply stripes need a core of 53.6 um each way.
export DIE_AREA = 0 0 90.24 97.02
export CORE_AREA = 17.76 18.90 72.48 79.38
export PLACE_DENSITY = 0.5

# clock tree
# Liberty limits every net to a fanout of 8, the tree's too, so the leaves are clustered by 8 and
# the root is buffered every 100 um.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing grid
export MAKE_TRACKS = $(FLOW_SOURCES)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_SOURCES)/fastroute.tcl

# fillers
# The decap cells are left out, and the fillers are placed ahead of detailed routing, so the
# router's count covers them.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(FLOW_SOURCES)/fillers.tcl
