* sky130_fd_sc_hdll__clkinv_8 extracted from the kit's layout by Magic 8.3.629, C only
* key 2078dd7c07ba07a4c5daf0d10ddea41a3173be1953f4dc815a12440b7761f5e8
.subckt sky130_fd_sc_hdll__clkinv_8 A VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=0.18
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.0798 pd=0.8 as=0.0798 ps=0.8 w=0.42 l=0.15
X2 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=0.18
X3 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.17 pd=1.34 as=0.17 ps=1.34 w=1 l=0.18
X4 VGND A Y VNB sky130_fd_pr__nfet_01v8 ad=0.1533 pd=1.57 as=0.0798 ps=0.8 w=0.42 l=0.15
X5 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.0693 pd=0.75 as=0.0693 ps=0.75 w=0.42 l=0.15
X6 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.145 pd=1.29 as=0.27 ps=2.54 w=1 l=0.18
X7 VGND A Y VNB sky130_fd_pr__nfet_01v8 ad=0.0693 pd=0.75 as=0.0693 ps=0.75 w=0.42 l=0.15
X8 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=0.18
X9 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.145 pd=1.29 as=0.1475 ps=1.295 w=1 l=0.18
X10 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.0693 pd=0.75 as=0.1113 ps=1.37 w=0.42 l=0.15
X11 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.0798 pd=0.8 as=0.0693 ps=0.75 w=0.42 l=0.15
X12 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.17 pd=1.34 as=0.17 ps=1.34 w=1 l=0.18
X13 VGND A Y VNB sky130_fd_pr__nfet_01v8 ad=0.0693 pd=0.75 as=0.0693 ps=0.75 w=0.42 l=0.15
X14 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1475 pd=1.295 as=0.145 ps=1.29 w=1 l=0.18
X15 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.27 pd=2.54 as=0.145 ps=1.29 w=1 l=0.18
X16 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.17 pd=1.34 as=0.145 ps=1.29 w=1 l=0.18
X17 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=0.18
X18 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.145 pd=1.29 as=0.17 ps=1.34 w=1 l=0.18
X19 VGND A Y VNB sky130_fd_pr__nfet_01v8 ad=0.0798 pd=0.8 as=0.0798 ps=0.8 w=0.42 l=0.15
C0 A VGND 0.19721f
C1 A VNB 0.93521f
C2 A VPB 0.4196f
C3 A VPWR 0.32576f
C4 A Y 1.42412f
C5 VGND VNB 0.74815f
C6 VGND VPB 0.00791f
C7 VGND VPWR 0.1297f
C8 VGND Y 0.61166f
C9 VNB VPB 1.31353f
C10 VNB VPWR 0.6067f
C11 VNB Y 0.15801f
C12 VPB VPWR 0.1557f
C13 VPB Y 0.03143f
C14 VPWR Y 1.0458f
.ends sky130_fd_sc_hdll__clkinv_8
