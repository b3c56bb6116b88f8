* Sense stage output devices
.subckt sense_hp dp1 dp4 d3 va vss

* HP1/HP4, four of HP2's units each
* One density with HP2 (I1 = 4 I2), so D3 sits near G
* Eight gates on D3 give C_D3 >= 4 C_G (DR7)
* Keep the n-well at Va, not RSP. At up to 8 V of VSD the HV model's impact-ionisation current
* leaves by the well, and from Va it is drawn through R_K like the channel current.
XHP1a dp1 d3 va va sky130_fd_pr__pfet_g5v0d10v5 w=21 l=20 ad=10.5 as=10.5 pd=43 ps=43
XHP1b dp1 d3 va va sky130_fd_pr__pfet_g5v0d10v5 w=21 l=20 ad=10.5 as=10.5 pd=43 ps=43
XHP1c dp1 d3 va va sky130_fd_pr__pfet_g5v0d10v5 w=21 l=20 ad=10.5 as=10.5 pd=43 ps=43
XHP1d dp1 d3 va va sky130_fd_pr__pfet_g5v0d10v5 w=21 l=20 ad=10.5 as=10.5 pd=43 ps=43
XHP4a dp4 d3 va va sky130_fd_pr__pfet_g5v0d10v5 w=21 l=20 ad=10.5 as=10.5 pd=43 ps=43
XHP4b dp4 d3 va va sky130_fd_pr__pfet_g5v0d10v5 w=21 l=20 ad=10.5 as=10.5 pd=43 ps=43
XHP4c dp4 d3 va va sky130_fd_pr__pfet_g5v0d10v5 w=21 l=20 ad=10.5 as=10.5 pd=43 ps=43
XHP4d dp4 d3 va va sky130_fd_pr__pfet_g5v0d10v5 w=21 l=20 ad=10.5 as=10.5 pd=43 ps=43
.ends sense_hp
