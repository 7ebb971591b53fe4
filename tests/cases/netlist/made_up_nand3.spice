* ----------------------------------------------------------------------
* made_up_nand3.spice    Made-up nand3_2 subcircuit in layout port order
* ----------------------------------------------------------------------
* Ports in the order Magic lists an extracted nand3_2, the port list
* continued on a second line. The devices are not the kit's.
.subckt sky130_fd_sc_hd__nand3_2 VNB VPB VGND VPWR
+ C A Y B
X0 Y A n1 VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 n1 B n2 VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15
X2 n2 C VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15
X3 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X4 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X5 Y C VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
