* sky130_fd_sc_hd__maj3_1 with C and X swapped
.subckt sky130_fd_sc_hd__maj3_1 A B X VGND VNB VPB VPWR C
.ends
