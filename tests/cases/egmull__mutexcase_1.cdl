* A solver case shaped like a two-way mutex: a cross-coupled NAND latch
* (o1, o2) and a four-transistor filter whose grants G1 and G2 each rise
* only when its own latch node is low and the other high.  Not a library
* cell; its sizes are not a design.
.subckt egmull__mutexcase_1 R1 R2 G1 G2 VPWR VGND VPB VNB
XP1R o1 R1 VPWR VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
XP1O o1 o2 VPWR VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
XN1R o1 R1 n1 VNB sky130_fd_pr__nfet_01v8_lvt W=0.6 L=0.15
XN1O n1 o2 VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.6 L=0.15
XP2R o2 R2 VPWR VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
XP2O o2 o1 VPWR VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
XN2R o2 R2 n2 VNB sky130_fd_pr__nfet_01v8_lvt W=0.6 L=0.15
XN2O n2 o1 VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.6 L=0.15
XPG1 G1 o1 o2 VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
XNG1 G1 o1 VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.6 L=0.15
XPG2 G2 o2 o1 VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
XNG2 G2 o2 VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.6 L=0.15
.ends
