# every cell ties its own wells, so TAP only closes each row at both ends
tapcell -endcap_master $::env(TAP_CELL_NAME)
