* egmull__inv_1 with its first two ports swapped
.subckt egmull__inv_1 Y A VPWR VGND VPB VNB
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.6 l=0.15
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15
.ends
