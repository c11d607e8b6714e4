* ITAL test cell: the ideal buffer's ports with two PMOS and an NMOS, for rendering only
.subckt ideal_buffer A VGND VPWR X
X0 X A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l=0.15
X1 X A VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X2 X A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
C1 A VGND 2f
.ends
