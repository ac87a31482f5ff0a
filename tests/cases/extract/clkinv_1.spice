* sky130_fd_sc_hd__clkinv_1 extracted from the kit's layout by Magic 8.3.629, C only
* key f9eec06998be90036c1137da857d18f6dc33d886905ef11867dd79aad0cab89d
.subckt sky130_fd_sc_hd__clkinv_1 A VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1134 pd=1.11 as=0.2184 ps=2.2 w=0.84 l=0.15
X1 VGND A Y VNB sky130_fd_pr__nfet_01v8 ad=0.1197 pd=1.41 as=0.1092 ps=1.36 w=0.42 l=0.15
X2 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.2352 pd=2.24 as=0.1134 ps=1.11 w=0.84 l=0.15
C0 A VGND 0.0438f
C1 A VNB 0.25691f
C2 A VPB 0.09475f
C3 A VPWR 0.05677f
C4 A Y 0.15401f
C5 VGND VNB 0.2248f
C6 VGND VPB 0.00536f
C7 VGND VPWR 0.03179f
C8 VGND Y 0.11027f
C9 VNB VPB 0.33898f
C10 VNB VPWR 0.23011f
C11 VNB Y 0.06749f
C12 VPB VPWR 0.05441f
C13 VPB Y 0.01303f
C14 VPWR Y 0.2009f
.ends sky130_fd_sc_hd__clkinv_1
