* A deliberately broken schematic: its device line lost its size fields.
.subckt egmull__broken_1 A Y VPWR VGND VPB VNB
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
.ends
