* egmull__c2r_1, output form: the committed cells/egmull__c2r_1/egmull__c2r_1.cdl
* (as drawn at 07:47 on 2026-12-21: XMPY at VPWR, XMPR next to Y), unchanged
* below this header.  Reset on the output, Y = NOR(state, R).  15 devices.
.subckt egmull__c2r_1 A B R Y VPWR VGND VPB VNB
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
XMPY yr state VPWR VPB sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
XMPR Y R yr VPB sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
XMNY0 Y state VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.87 L=0.15
XMNY1 Y state VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.87 L=0.15
XMNR Y R VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.87 L=0.15
.ends
