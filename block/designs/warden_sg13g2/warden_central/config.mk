export DESIGN_NAME = warden_central
export PLATFORM = warden_sg13g2

# the mapped netlist goes to the floorplan as written
export SYNTH_NETLIST_FILES = $(DESIGN_HOME)/src/$(DESIGN_NAME)/$(DESIGN_NAME).v
export SDC_FILE = $(DESIGN_HOME)/$(PLATFORM)/$(DESIGN_NAME)/constraint.sdc

# four rows of 40 sites, on the site and track grid of the die's origin
export DIE_AREA = 0 0 34.56 40.32
export CORE_AREA = 7.68 10.08 26.88 30.24

# no buffer or diode exists in the central stage, so nothing may be added or resized
export DONT_BUFFER_PORTS = 1
export SKIP_REPAIR_TIE_FANOUT = 1
export REMOVE_ABC_BUFFERS = 1
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_CTS_REPAIR_TIMING = 1
export SKIP_LAST_GASP = 1
export SKIP_ANTENNA_REPAIR = 1
export GPL_TIMING_DRIVEN = 0
export GPL_ROUTABILITY_DRIVEN = 0
export PRE_RESIZE_TCL = $(DESIGN_HOME)/$(PLATFORM)/$(DESIGN_NAME)/fixed_netlist.tcl
export PRE_CTS_TCL = $(PRE_RESIZE_TCL)
