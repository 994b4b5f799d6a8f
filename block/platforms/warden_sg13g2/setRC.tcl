# the stock IHP platform's per-layer values, for estimates before extraction
source $::env(FLOW_HOME)/platforms/ihp-sg13g2/setRC.tcl
