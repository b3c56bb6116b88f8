* Sense stage
.subckt sense rsp rk va vaf rsn iout vcasn vsu vfl vss
Xcore rsp vas rsns d3 dp1 dp4 ioc vcasn vsu vfl vss sense_core
Xhp   dp1 dp4 d3 vafs vss sense_hp
Xwire rsp rk va vas vaf vafs rsn rsns iout ioc vcasn vss sense_wiring
.ends sense

* Routes between the sense leaves and the array, and the well diode no leaf draws
.subckt sense_wiring rsp rk va vas vaf vafs rsn rsns iout ioc vcasn vss

* Current-carrying routes as kit metal resistors, length and width from the floor plan.
* RSP to R_K's heads: in series with R_K, so 1 Ohm is -0.04 % of gain; kept wide.
RRK  rsp rk  sky130_fd_pr__res_generic_m2 w=6 l=60
* Va sense to HP2's source and RSN to HP3's source carry I2 = I3 and are drawn alike, so their drops cancel.
RVAS va  vas  sky130_fd_pr__res_generic_m1 w=1 l=80
RRSN rsn rsns sky130_fd_pr__res_generic_m1 w=1 l=80
* Va force to the HP1/HP4 sources and their well
RVAF vaf vafs sky130_fd_pr__res_generic_m2 w=3 l=80
* IOUT from HN4 to the output mirror
RIO  ioc iout sky130_fd_pr__res_generic_m1 w=1 l=100

* wire load estimate: the routes above at ~0.1 fF/um
Cw_rk   rk   vss 6f
Cw_vas  vas  vss 8f
Cw_rsns rsns vss 8f
Cw_vafs vafs vss 8f
Cw_iout iout vss 10f

* The n-well of HP1/HP4 at Va (4199 um2, 270 um of edge as drawn) to substrate, for its leakage
* (~19 nA from Va through R_K at 125 C). The kit has no n-well diode for ngspice, so its deep n-well
* diode stands in. Its capacitance doubles the well capacitance that sense_hp's extraction carries,
* 0.5 pF on a 2.5 kOhm node.
XDNW vss vafs sky130_fd_pr__model__parasitic__diode_ps2dn area=4199 perim=270

* Deep n-well of HN2/HN3 (~450 um2, ~90 um of edge) to substrate, for its leakage at 125 C.
XDNS vss vcasn sky130_fd_pr__model__parasitic__diode_ps2dn area=450 perim=90
.ends sense_wiring
