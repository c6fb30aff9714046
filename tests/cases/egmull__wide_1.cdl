* An inverter whose pfet (2.48 um) is twice the p row (1.24 um): it must fold.
.subckt egmull__wide_1 A Y VPWR VGND VPB VNB
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.6 L=0.15
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=2.48 L=0.15
.ends
