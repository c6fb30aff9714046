* sky130_fd_sc_hd__maj3_1 with its input C missing from the port list
.subckt sky130_fd_sc_hd__maj3_1 A B VGND VNB VPB VPWR X
.ends
