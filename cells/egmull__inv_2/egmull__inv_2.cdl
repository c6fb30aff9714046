* egmull__inv_2: inverter, drive 2.
* Two of inv_1's nfets and four of its pfet fingers, each a device as the
* layout has it, so the cell drives twice inv_1's current at every corner.
.subckt egmull__inv_2 A Y VPWR VGND VPB VNB
*.egmull role=logic
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.6 L=0.15
XMN1 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.6 L=0.15
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.8 L=0.15
XMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.8 L=0.15
XMP2 Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.8 L=0.15
XMP3 Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.8 L=0.15
.ends
