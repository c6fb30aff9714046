* egmull__fill_1: one site of rails, wells, implant bands and areaid.standardc.
.subckt egmull__fill_1 VPWR VGND VPB VNB
*.egmull role=fill sites=1
.ends
