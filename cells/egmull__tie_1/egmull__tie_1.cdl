* egmull__tie_1: constant outputs HI and LO.
* A cross-coupled pair drives the outputs, so no gate sits on a rail.  The
* diode-connected nfet on LO leaves the pair one DC solution and pulls it out
* of the wrong state after a power-up or a coupled glitch.
.subckt egmull__tie_1 HI LO VPWR VGND VPB VNB
*.egmull role=logic
XMPH HI LO VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XMNL LO HI VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XMND LO LO VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
.ends
