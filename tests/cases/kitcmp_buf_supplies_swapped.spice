* sky130_fd_sc_hd__buf_2 with its ports VGND and VPWR swapped
.subckt sky130_fd_sc_hd__buf_2 A VPWR VNB VPB VGND X
X0 VPWR a_27_47 X VPB sky130_fd_pr__pfet_01v8_hvt ad=0.265 pd=2.53 as=0.135 ps=1.27 w=1 l=0.15
X1 X a_27_47 VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.149 ps=1.325 w=1 l=0.15
X2 VPWR A a_27_47 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.149 pd=1.325 as=0.1664 ps=1.8 w=0.64 l=0.15
X3 X a_27_47 VGND VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.097 ps=0.975 w=0.65 l=0.15
X4 VGND a_27_47 X VNB sky130_fd_pr__nfet_01v8 ad=0.17225 pd=1.83 as=0.08775 ps=0.92 w=0.65 l=0.15
X5 VGND A a_27_47 VNB sky130_fd_pr__nfet_01v8 ad=0.097 pd=0.975 as=0.1092 ps=1.36 w=0.42 l=0.15
Cw0 A VGND 1.989e-17
Cw1 A VNB 1.5431e-16
Cw2 A VPB 6.973e-17
Cw3 A VPWR 2.211e-17
Cw4 A X 3.06e-18
Cw5 A a_27_47 1.6236e-16
Cw6 VGND VNB 2.8216e-16
Cw7 VGND VPB 6.42e-18
Cw8 VGND VPWR 5.175e-17
Cw9 VGND X 1.1137e-16
Cw10 VGND a_27_47 1.3074e-16
Cw11 VNB VPB 4.2757e-16
Cw12 VNB VPWR 2.4432e-16
Cw13 VNB X 2.15e-17
Cw14 VNB a_27_47 2.125e-16
Cw15 VPB VPWR 5.8e-17
Cw16 VPB X 4.43e-18
Cw17 VPB a_27_47 7.868e-17
Cw18 VPWR X 1.691e-16
Cw19 VPWR a_27_47 1.5768e-16
Cw20 X a_27_47 1.4884e-16
.ends sky130_fd_sc_hd__buf_2
