stress_figures case: no 1.8 V device at all
* Test input for tests/test_stress_figures.py.
XH1 a c 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
.end
