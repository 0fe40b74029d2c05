* Kit-style standard cells: hvt PMOS, a special NMOS pass device, internal nodes with #, widths in
* the kit's u notation, the body on VPB and VNB, a diode, and one cell that no netlist uses.
.subckt kit__inv_1 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends

.subckt kit__dfxtp_1 CLK D VGND VNB VPB VPWR Q
X0 a_27_47# CLK VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X1 a_27_47# CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u
X2 a_381_47# a_27_47# Q VNB sky130_fd_pr__special_nfet_01v8 w=360000u l=150000u
X3 VPWR D a_381_47# VPB sky130_fd_pr__pfet_01v8_hvt w=420000u
+ l=150000u
X4 a_381_47# VGND sky130_fd_pr__diode_pw2nd_05v5 area=4.347e+11p
.ends

.subckt kit__unused_1 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__special_pfet_01v8_hvt w=650000u l=150000u
.ends
