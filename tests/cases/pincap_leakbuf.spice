* Ideal buffer with 5 fF and 200 kohm to VPWR on its input, so the pin draws unequal rise and fall charge.
.subckt lojit_test__leakbuf_1 A VGND VNB VPB VPWR X
C1 A VGND 5f
R1 A VPWR 200k
E1 X VGND A VGND 1
.ends
