# OpenROAD-flow-scripts configuration of the cmp4 block on sky130hs with the Cavetta
# views of a fresh `make library` (run through `make block` from the repository root).
BLOCK_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
CAVETTA := $(abspath $(BLOCK_DIR)/..)

export DESIGN_NAME = cmp4
export DESIGN_NICKNAME = cmp4
export PLATFORM = sky130hs
export VERILOG_FILES = $(BLOCK_DIR)/cmp4.v
export SDC_FILE = $(BLOCK_DIR)/cmp4.sdc
export ADDITIONAL_LEFS = $(CAVETTA)/lib/cavetta.lef
export ADDITIONAL_LIBS = $(CAVETTA)/lib/cavetta__tt_025C_1v80.lib
export ADDITIONAL_GDS = $(CAVETTA)/build/gds/cavetta.gds

# the machine is shared: OpenROAD on at most 4 threads unless told otherwise
export NUM_CORES ?= 4

export CORE_UTILIZATION = 25
export PLACE_DENSITY = 0.45
# sites between neighbours: with cells abutted, detailed routing of the 24-cell block took
# 20 min to clear met2 spacings at input pads (2 min padded, 6 threads); with 2 sites in
# global placement it took 7.2 min on 2 cores, most of it in stubborn-tile iterations
# clearing 19 met2 spacings, and with 3 sites 2.8 min (0 violations after 8 iterations)
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 3
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1
export ABC_AREA = 1
# placement by wirelength and density alone, not by slack: with R18's SDC (uncertainty,
# derates, input transition) the timing-driven placement moved cells so that detailed routing
# stopped at its limit with 3 met2 violations at pins of dmn_aoi22_kc and dmn_oai22_kj
# (the old SDC routed clean in 10); the block has ample slack at 4 ns
export GPL_TIMING_DRIVEN = 0
# limits by count, never by seconds (R22): the detailed router stops here, and a route
# that still has violations then fails `make block`, naming this count
export DETAILED_ROUTE_END_ITERATION = 20
export ADDER_MAP_FILE :=
export EQUIVALENCE_CHECK = 0
# keep the hand-written netlist: no gate cloning, pin swapping or remapping of our cells
export SKIP_GATE_CLONING = 1
export SKIP_PIN_SWAP = 1
export GDS_LAYER_MAP = $(BLOCK_DIR)/sky130_lefdef.map
# IO pins on the top and bottom edges only (met2): on the side edges the platform's met3
# pins came within 0.3 um of the PDN's met3 at the die edge (met3.2)
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*
