* egmull__inv_1: inverter, drive 1.
* Sizes from the schematic-level sizing run (the sizing report, section on inv_1): the nfet
* meets the specification's 1.8 V sanity row with margin, and the pfet, two
* fingers of 0.8 um written as two devices as the layout has them, leaves the
* rise within 5 % of the fall at 0.5 V, typical.
.subckt egmull__inv_1 A Y VPWR VGND VPB VNB
*.egmull role=logic
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.6 L=0.15
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.8 L=0.15
XMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.8 L=0.15
.ends
