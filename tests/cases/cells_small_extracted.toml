# Kit cells of cells_small.v, each extracted from the kit's layout
[[cell]]
name = "sky130_fd_sc_hd__dfrtp_1"
parasitics = "c"

[[cell]]
name = "sky130_fd_sc_hd__inv_1"
parasitics = "c"

[[cell]]
name = "sky130_fd_sc_hd__buf_2"
parasitics = "c"

[[cell]]
name = "sky130_fd_sc_hd__decap_3"
parasitics = "c"
