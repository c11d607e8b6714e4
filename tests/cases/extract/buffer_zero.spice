* Two-inverter buffer, only a zero capacitor on mid
.subckt buffer_case A VGND VNB VPB VPWR X
X0 mid A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 mid A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X2 X mid VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X3 X mid VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
C0 mid VGND 0
C1 X VGND 0.2f
.ends
