* sky130_fd_sc_hd__and2b_1 with A_N and B swapped
.subckt sky130_fd_sc_hd__and2b_1 B A_N VGND VNB VPB VPWR X
.ends
