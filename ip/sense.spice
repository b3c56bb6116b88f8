* Sense stage
.subckt sense rsp rk va vaf rsn iout vcasn vsu vss
Xcore rsp vas rsns d3 dp1 dp4 ioc vcasn vsu vss sense_core
Xhp   dp1 dp4 d3 vafs vss sense_hp
Xwire rsp rk va vas vaf vafs rsn rsns iout ioc vcasn vss sense_wiring
.ends sense

* Routes between the sense leaves and the array, and the well diodes no leaf draws
.subckt sense_wiring rsp rk va vas vaf vafs rsn rsns iout ioc vcasn vss

* Current-carrying routes as kit metal resistors, length and width from the floor plan.
* RSP to R_K's heads: in series with R_K, so 1 Ohm is -0.04 % of gain; kept wide.
RRK  rsp rk  sky130_fd_pr__res_generic_m3 w=6 l=13.25
* Va sense to HP2's source and RSN to HP3's source carry I2 = I3 and are drawn alike, so their drops cancel.
RVAS va  vas  sky130_fd_pr__res_generic_m3 w=1 l=80.88
RRSN rsn rsns sky130_fd_pr__res_generic_m3 w=1 l=80.88
* Va force to the HP1/HP4 sources and their well
RVAF vaf vafs sky130_fd_pr__res_generic_m2 w=3 l=131.02
* IOUT from HN4 to the floor plan's edge; the output mirror is not placed yet
RIO  ioc iout sky130_fd_pr__res_generic_m3 w=1 l=18.74

* The routes above as drawn: area and fringe capacitance to the substrate
Cw_rk   rk   vss 2.07f
Cw_vas  vas  vss 7.63f
Cw_rsns rsns vss 7.63f
Cw_vafs vafs vss 16.77f
Cw_iout iout vss 1.77f

* The n-well of HP1/HP4 at Va (4199 um2, 270 um of edge as drawn) to substrate, for its leakage
* (~19 nA from Va through R_K at 125 C). The kit has no n-well diode for ngspice, so its deep n-well
* diode stands in. Its capacitance doubles the well capacitance that sense_hp's extraction carries,
* 0.5 pF on a 2.5 kOhm node.
XDNW vss vafs sky130_fd_pr__model__parasitic__diode_ps2dn area=4199 perim=270

* Deep n-well of HN2/HN3 (88 um2, 39 um of edge as drawn) to substrate, for its leakage at 125 C.
XDNS vss vcasn sky130_fd_pr__model__parasitic__diode_ps2dn area=87.75 perim=39.2
.ends sense_wiring
