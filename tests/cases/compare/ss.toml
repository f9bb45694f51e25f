# ----------------------------------------------------------------------------
# ss.toml : a corner that the kit ships no Liberty of
# ----------------------------------------------------------------------------
kit      = "sky130A"
library  = "sky130_fd_sc_hd"
corners  = ["ss_125C_1v60"]
cells    = ["nand2_1", "ebufn_8"]
