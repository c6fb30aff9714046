* egmull__c2r_1, state form: the reset sets the state node high and c2_1's
* output inverter drives Y low from it.  An inverter (XMPRN, XMNRN) makes RN
* from R; XMPS, gated by RN, pulls the state node high while R is high, and
* XMNF, gated by RN, foots both pull-downs of the state node (the n stack and
* the n keeper leg), so nothing fights XMPS at any skew.  c2_1's 13 devices
* and 4 more: 17.
.subckt egmull__c2r_1 A B R Y VPWR VGND VPB VNB
*.egmull role=logic
XMPRN RN R VPWR VPB sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
XMNRN RN R VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.87 L=0.15
XMPS state RN VPWR VPB sky130_fd_pr__pfet_01v8 W=0.84 L=0.18
XMNF nfoot RN VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.87 L=0.15
XMPA pstack A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
XMPB state B pstack VPB sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
XMNB state B nstack VNB sky130_fd_pr__nfet_01v8_lvt W=0.87 L=0.15
XMNA nstack A nfoot VNB sky130_fd_pr__nfet_01v8_lvt W=0.87 L=0.15
XMPKA pkeep A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.84 L=0.18
XMPKB pkeep B VPWR VPB sky130_fd_pr__pfet_01v8 W=0.84 L=0.18
XMPKY state Y pkeep VPB sky130_fd_pr__pfet_01v8 W=0.84 L=0.18
XMNKY state Y nkeep VNB sky130_fd_pr__nfet_01v8_lvt W=0.87 L=0.18
XMNKA nkeep A nfoot VNB sky130_fd_pr__nfet_01v8_lvt W=0.87 L=0.18
XMNKB nkeep B nfoot VNB sky130_fd_pr__nfet_01v8_lvt W=0.87 L=0.18
XMPY Y state VPWR VPB sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
XMNY0 Y state VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.87 L=0.15
XMNY1 Y state VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.87 L=0.15
.ends
