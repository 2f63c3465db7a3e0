* Ideal buffer behind 10 kohm, so the output is an RC filter of the input with the load.
.subckt lojit_test__rcbuf_1 A VGND VNB VPB VPWR X
E1 mid VGND A VGND 1
R1 mid X 10k
.ends
