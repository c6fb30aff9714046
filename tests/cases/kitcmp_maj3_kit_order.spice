* sky130_fd_sc_hd__maj3_1 in the kit CDL port order, devices left out
.subckt sky130_fd_sc_hd__maj3_1 A B C VGND VNB VPB VPWR X
.ends
