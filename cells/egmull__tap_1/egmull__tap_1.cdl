* egmull__tap_1: well tap.  Its ntap ties the n-well to VPWR and its ptap ties
* the substrate to VGND; LVS reads both taps as wires, so the cell has no devices.
.subckt egmull__tap_1 VPWR VGND
*.egmull role=tap sites=1
.ends
