* A solver case shaped like a two-input C-element with weak feedback: two
* stacks, an output inverter and a long-gate keeper.  Not a library cell;
* its sizes are not a design.
.subckt egmull__celcase_1 A B Y VPWR VGND VPB VNB
XPA n1 A VPWR VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
XPB X B n1 VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
XNA X A n2 VNB sky130_fd_pr__nfet_01v8_lvt W=0.6 L=0.15
XNB n2 B VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.6 L=0.15
XPI Y X VPWR VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
XNI Y X VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.6 L=0.15
XPK X Y VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.5
XNK X Y VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5
.ends
