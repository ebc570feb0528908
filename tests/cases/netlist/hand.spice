* small cells written by hand for the netlist tests

.subckt hand_nand2 A B VGND VNB VPB
+ VPWR Y
* pull-up pair
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X1 VPWR B Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X2 Y A mid VNB sky130_fd_pr__nfet_01v8 w=650000u
+ l=150000u
X3 mid B VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends

.subckt hand_fingers A VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X2 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X3 Y A VPWR VNB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X4 Y A VGND VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X5 Y A VPWR VPB sky130_fd_pr__special_pfet_01v8_hvt w=1e+06u l=150000u
X6 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=180000u
X7 Y VGND VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X8 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends

.subckt hand_missing_bulk A VGND VNB VPB VPWR Y
X0 Y A VPWR sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends

.subckt hand_resistor A Y VGND VNB
X0 Y A VGND VNB sky130_fd_pr__res_generic_po w=1e+06u l=150000u
.ends

.subckt hand_unended A Y VGND VNB
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
