* egmull__fill_2: two sites of rails, wells, implant bands and areaid.standardc.
.subckt egmull__fill_2 VPWR VGND VPB VNB
*.egmull role=fill sites=2
.ends
