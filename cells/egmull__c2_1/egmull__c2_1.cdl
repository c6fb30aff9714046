* egmull__c2_1: two-input C-element, the symmetric static form.  Each keeper
* leg is cut by a pair of input devices, so no edge fights a keeper.  Sizes
* come from the schematic keeper study (reports/keeper-c2_1.md): one width per
* row, L = 0.18 on the keeper legs to cut hot pfet leakage, and the output nfet
* in two fingers so that a held low output survives fs, 125 C.
.subckt egmull__c2_1 A B Y VPWR VGND VPB VNB
*.egmull role=logic
XMPA pstack A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
XMPB state B pstack VPB sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
XMNB state B nstack VNB sky130_fd_pr__nfet_01v8_lvt W=0.87 L=0.15
XMNA nstack A VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.87 L=0.15
XMPKA pkeep A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.84 L=0.18
XMPKB pkeep B VPWR VPB sky130_fd_pr__pfet_01v8 W=0.84 L=0.18
XMPKY state Y pkeep VPB sky130_fd_pr__pfet_01v8 W=0.84 L=0.18
XMNKY state Y nkeep VNB sky130_fd_pr__nfet_01v8_lvt W=0.87 L=0.18
XMNKA nkeep A VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.87 L=0.18
XMNKB nkeep B VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.87 L=0.18
XMPY Y state VPWR VPB sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
XMNY0 Y state VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.87 L=0.15
XMNY1 Y state VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.87 L=0.15
.ends
