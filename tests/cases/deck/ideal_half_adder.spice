* ITAL test cell: ports of a half adder, for deck keys only
.subckt ideal_half_adder A B COUT SUM VGND VPWR
C1 A VGND 1f
C2 B VGND 1f
R1 COUT VGND 1meg
R2 SUM VGND 1meg
.ends
