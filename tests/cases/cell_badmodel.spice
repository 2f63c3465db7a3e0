* Buffer whose transistor names a model that does not exist.
.subckt lojit_test__bad_1 A VGND VNB VPB VPWR X
M1 X A VGND VGND no_such_model w=1 l=0.15
.ends
