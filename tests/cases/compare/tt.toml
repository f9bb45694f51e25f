# ----------------------------------------------------------------------------
# tt.toml : two cells at the typical corner for the comparison tests
# ----------------------------------------------------------------------------
kit      = "sky130A"
library  = "sky130_fd_sc_hd"
corners  = ["tt_025C_1v80"]
cells    = ["nand2_1", "ebufn_8"]
