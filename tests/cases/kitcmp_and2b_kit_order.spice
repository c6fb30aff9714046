* sky130_fd_sc_hd__and2b_1 in the kit CDL port order, devices left out
.subckt sky130_fd_sc_hd__and2b_1 A_N B VGND VNB VPB VPWR X
.ends
