* Ideal buffer with 5 fF on its input, in a standard cell's port order.
.subckt lojit_test__capbuf_1 A VGND VNB VPB VPWR X
C1 A VGND 5f
E1 X VGND A VGND 1
.ends
