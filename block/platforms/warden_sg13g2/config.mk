export PROCESS = ihp-sg13g2
export WARDEN_ROOT := $(abspath $(PLATFORM_DIR)/../../..)
export WARDEN_CELLS = INV_X1 TIEHI TIELO TAP FILL_X1 FILL_X2 FILL_X4 DOM_OR2 SDOM_OR2
KIT = $(PDK_ROOT)/ihp-sg13g2

# the kit's technology, and the library as just built and characterised
export TECH_LEF = $(KIT)/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
export SC_LEF = $(WARDEN_ROOT)/build/lef/WardenSite.lef
export ADDITIONAL_LEFS = $(foreach cell,$(WARDEN_CELLS),$(WARDEN_ROOT)/build/lef/$(cell).lef)
export GDS_FILES = $(foreach cell,$(WARDEN_CELLS),$(WARDEN_ROOT)/build/gds/$(cell).gds)
export TYP_LIB_FILES = $(WARDEN_ROOT)/lib/warden_sg13g2_typ_1p20V_25C.lib
export SLOW_LIB_FILES = $(WARDEN_ROOT)/lib/warden_sg13g2_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(WARDEN_ROOT)/lib/warden_sg13g2_fast_1p32V_m40C.lib
export LIB_FILES = $(TYP_LIB_FILES)

export DONT_USE_CELLS =
export FILL_CELLS = FILL_X1 FILL_X2 FILL_X4
export TAP_CELL_NAME = TAP
export TIEHI_CELL_AND_PORT = TIEHI Y
export TIELO_CELL_AND_PORT = TIELO Y

# floorplan
export PLACE_SITE = WardenSite
export IO_PLACER_V = Metal2
export IO_PLACER_H = Metal3
export MAKE_TRACKS = $(PLATFORM_DIR)/make_tracks.tcl
export TAPCELL_TCL = $(PLATFORM_DIR)/tapcell.tcl
export PDN_TCL = $(PLATFORM_DIR)/pdn.tcl

# place and route
export PLACE_DENSITY ?= 0.60
export MIN_ROUTING_LAYER = Metal2
export MAX_ROUTING_LAYER = Metal5
export FASTROUTE_TCL = $(PLATFORM_DIR)/fastroute.tcl
export RCX_RULES = $(FLOW_HOME)/platforms/ihp-sg13g2/rcx_patterns.rules

# stream out with the kit's KLayout technology and layer map
export KLAYOUT_TECH_FILE = $(KIT)/libs.tech/klayout/tech/sg13g2.lyt
export GDS_LAYER_MAP = $(KIT)/libs.tech/klayout/tech/sg13g2.map

export PWR_NETS_VOLTAGES = VDD 1.2
export GND_NETS_VOLTAGES = VSS 0.0
export IR_DROP_LAYER = Metal1
