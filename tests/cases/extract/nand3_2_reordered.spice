* test case: make extract's nand3_2 with its ports in another order
.subckt sky130_fd_sc_hd__nand3_2 B Y A C VPWR VGND VPB VNB
X0 VGND C a_277_47# VNB sky130_fd_pr__nfet_01v8 ad=0.2015 pd=1.92 as=0.08775 ps=0.92 w=0.65 l=0.15
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.135 ps=1.27 w=1 l=0.15
X2 VPWR B Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.135 ps=1.27 w=1 l=0.15
X3 VPWR C Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.31 pd=2.62 as=0.135 ps=1.27 w=1 l=0.15
X4 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.26 ps=2.52 w=1 l=0.15
X5 Y A a_27_47# VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.169 ps=1.82 w=0.65 l=0.15
X6 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.135 ps=1.27 w=1 l=0.15
X7 Y C VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.26 ps=2.52 w=1 l=0.15
X8 a_277_47# B a_27_47# VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.08775 ps=0.92 w=0.65 l=0.15
X9 a_277_47# C VGND VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.169 ps=1.82 w=0.65 l=0.15
X10 a_27_47# A Y VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.08775 ps=0.92 w=0.65 l=0.15
X11 a_27_47# B a_277_47# VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.08775 ps=0.92 w=0.65 l=0.15
C0 A B 0.05781f
C1 A VGND 0.01915f
C2 A VNB 0.16934f
C3 A VPB 0.06865f
C4 A VPWR 0.06395f
C5 A Y 0.09577f
C6 A a_277_47# 0.00117f
C7 A a_27_47# 0.04309f
C8 B C 0.03139f
C9 B VGND 0.02172f
C10 B VNB 0.13695f
C11 B VPB 0.06924f
C12 B VPWR 0.03927f
C13 B Y 0.15152f
C14 B a_277_47# 0.08164f
C15 B a_27_47# 0.02667f
C16 C VGND 0.07823f
C17 C VNB 0.16801f
C18 C VPB 0.07189f
C19 C VPWR 0.08083f
C20 C Y 0.08186f
C21 C a_277_47# 0.06324f
C22 C a_27_47# 0
C23 VGND VNB 0.46288f
C24 VGND VPB 0.00687f
C25 VGND VPWR 0.07763f
C26 VGND Y 0.01679f
C27 VGND a_277_47# 0.10593f
C28 VGND a_27_47# 0.21384f
C29 VNB VPB 0.78196f
C30 VNB VPWR 0.42199f
C31 VNB Y 0.02427f
C32 VNB a_277_47# 0.01205f
C33 VNB a_27_47# 0.02828f
C34 VPB VPWR 0.11464f
C35 VPB Y 0.02003f
C36 VPB a_277_47# 0
C37 VPB a_27_47# 0
C38 VPWR Y 0.62816f
C39 VPWR a_277_47# 0.00353f
C40 VPWR a_27_47# 0.00631f
C41 Y a_277_47# 0.02222f
C42 Y a_27_47# 0.05404f
C43 a_277_47# a_27_47# 0.07374f
.ends
