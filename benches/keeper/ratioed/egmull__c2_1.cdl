* egmull__c2_1, ratioed form: a weak stacked inverter keeps the state node.
* Its nfets are made weak by length alone.  L = 8 is the shortest at which the
* stack wins at tt, 25 C, and no length lets it win at ss or sf, -40 C.
.subckt egmull__c2_1 A B Y VPWR VGND VPB VNB
*.egmull role=logic
XMPA pstack A VPWR VPB sky130_fd_pr__pfet_01v8 W=1.24 L=0.15
XMPB state B pstack VPB sky130_fd_pr__pfet_01v8 W=1.24 L=0.15
XMNB state B nstack VNB sky130_fd_pr__nfet_01v8_lvt W=0.87 L=0.15
XMNA nstack A VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.87 L=0.15
XMPK1 pkeep Y VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=1
XMPK2 state Y pkeep VPB sky130_fd_pr__pfet_01v8 W=0.42 L=1
XMNK2 state Y nkeep VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=8
XMNK1 nkeep Y VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=8
XMPY Y state VPWR VPB sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
XMNY0 Y state VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.87 L=0.15
XMNY1 Y state VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.87 L=0.15
.ends
