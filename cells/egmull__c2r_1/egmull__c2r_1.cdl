* egmull__c2r_1: two-input C-element with an active-high reset.  c2_1's
* stacks and conditional keeper, with the output inverter made a NOR of the
* state node and R, so Y is low while R is high.  The keeper legs take their
* gates from Y, so while R holds Y low the pull-up leg sets the state node
* high whenever A or B is low, and the stack sets it low when both are high:
* when R falls, Y follows A and B if they agree and stays low if they differ.
* The NOR's series pull-up is in two fingers each, so Y rises about as fast
* as c2_1's.  Reset on the output, not on the state node, and the sizes: keeper
* study in reports/keeper-c2r_1.md.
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
XMPR0 yr R VPWR VPB sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
XMPR1 yr R VPWR VPB sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
XMPY0 Y state yr VPB sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
XMPY1 Y state yr VPB sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
XMNY0 Y state VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.87 L=0.15
XMNY1 Y state VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.87 L=0.15
XMNR Y R VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.87 L=0.15
.ends
