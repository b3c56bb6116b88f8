stress_figures known-answer case: two 1.8 V devices whose worst |Vgs| and |Vds| lie in different devices
* Test input for tests/test_stress_figures.py (no simulation: the wave file beside it is written by hand).
.subckt leaf a b c vss
XH1 a b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
XL1 b c vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
XL2 vss vss a a sky130_fd_pr__pfet_01v8_lvt w=1 l=1
.ends leaf
Xdut n1 n2 n3 0 leaf
.control
tran 1u 2u
.endc
.end
