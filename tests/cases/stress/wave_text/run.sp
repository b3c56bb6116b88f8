stress_figures case: a non-numeric line in the wave
* Test input for tests/test_stress_figures.py.
.subckt leaf a b c vss
XN1 a b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
XP1 a c vss a sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
XL1 a c vss sky130_fd_pr__nfet_01v8 w=1 l=1
.ends leaf
Xdut rsp g c 0 leaf
.control
tran 1u 2u
.endc
.end
