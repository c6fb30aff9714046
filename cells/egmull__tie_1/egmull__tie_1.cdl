* egmull__tie_1: constant outputs HI and LO.
* The diode-connected nfet holds node tieg near VGND and turns on the pfet
* that drives HI; HI turns on the nfet that drives LO.  No gate sits on a
* rail, and the circuit has one DC solution, so it needs no start-up state.
.subckt egmull__tie_1 HI LO VPWR VGND VPB VNB
*.egmull role=logic
XMND tieg tieg VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XMPH HI tieg VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XMNL LO HI VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
.ends
