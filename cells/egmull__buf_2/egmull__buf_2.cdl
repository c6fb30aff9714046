* egmull__buf_2: buffer, drive 2.
* The output stage is inv_2.  The first stage is sized for the least delay
* into 20 fF at tt, 0.5 V with an input capacitance no larger than inv_1's.
.subckt egmull__buf_2 A Y VPWR VGND VPB VNB
*.egmull role=logic
XMNA an A VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.6 L=0.15
XMPA0 an A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.8 L=0.15
XMPA1 an A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.8 L=0.15
XMN0 Y an VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.6 L=0.15
XMN1 Y an VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.6 L=0.15
XMP0 Y an VPWR VPB sky130_fd_pr__pfet_01v8 W=0.8 L=0.15
XMP1 Y an VPWR VPB sky130_fd_pr__pfet_01v8 W=0.8 L=0.15
XMP2 Y an VPWR VPB sky130_fd_pr__pfet_01v8 W=0.8 L=0.15
XMP3 Y an VPWR VPB sky130_fd_pr__pfet_01v8 W=0.8 L=0.15
.ends
