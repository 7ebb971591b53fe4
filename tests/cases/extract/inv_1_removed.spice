* test case: make extract's inv_1 with device X0 removed
.subckt sky130_fd_sc_hd__inv_1 VPB VNB VGND VPWR A Y
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l=0.15
C0 A VGND 0.04768f
C1 A VNB 0.13301f
C2 A VPB 0.04506f
C3 A VPWR 0.04571f
C4 A Y 0.0476f
C5 VGND VNB 0.24421f
C6 VGND VPB 0.01319f
C7 VGND VPWR 0.03401f
C8 VGND Y 0.09986f
C9 VNB VPB 0.33898f
C10 VNB VPWR 0.20582f
C11 VNB Y 0.0961f
C12 VPB VPWR 0.06649f
C13 VPB Y 0.01774f
C14 VPWR Y 0.12759f
.ends
