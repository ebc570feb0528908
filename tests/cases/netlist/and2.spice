* an and gate written by hand for the shift audit tests

.subckt hand_and2 A B VGND VNB VPB VPWR X
X0 nd A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X1 VPWR B nd VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X2 nd A mid VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X3 mid B VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X4 X nd VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X5 X nd VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
