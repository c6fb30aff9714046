* egmull__c2_1, tracking form: each keeper is a current mirror fed by the
* off current of a replica of the devices it fights.  A pfet with its gate at
* VPWR and its source on Y leaks into the diode MDN while Y is high, and MKN
* copies that leakage to hold the state node low; MRN, MDP and MKP do the same
* for the high state with an nfet's leakage.
.subckt egmull__c2_1 A B Y VPWR VGND VPB VNB
*.egmull role=logic
XMPA pstack A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XMPB state B pstack VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XMNB state B nstack VNB sky130_fd_pr__nfet_01v8_lvt W=0.87 L=0.15
XMNA nstack A VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.87 L=0.15
XMRP nbias VPWR Y VPB sky130_fd_pr__pfet_01v8 W=1.24 L=0.15
XMDN nbias nbias VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XMKN state nbias VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.87 L=0.15
XMRN pbias VGND Y VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XMDP pbias pbias VPWR VPB sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
XMKP state pbias VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XMPY Y state VPWR VPB sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
XMNY0 Y state VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.87 L=0.15
XMNY1 Y state VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.87 L=0.15
.ends
