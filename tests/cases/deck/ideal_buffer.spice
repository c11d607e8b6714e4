* ITAL test cell: an ideal buffer whose input is a 2 fF capacitor
.subckt ideal_buffer A VGND VPWR X
C1 A VGND 2f
E1 X VGND A VGND 1
.ends
