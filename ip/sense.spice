* Sense stage
.subckt sense rsp rk va vaf rsn iout vcasn vsu vss
Xcore rsp vas rsns d3 dp1 dp4 ioc vcasn vsu vss sense_core
Xhp   dp1 dp4 d3 vafs vss sense_hp
Xwire rsp rk va vas vaf vafs rsn rsns iout ioc vcasn vss sense_wiring
.ends sense

* Sense stage routes and well diodes
.subckt sense_wiring rsp rk va vas vaf vafs rsn rsns iout ioc vcasn vss

* Routes as drawn in the floor plan
* RSP to R_K, wide, as 1 Ohm in series with R_K is -0.04 % of gain
RRK  rsp rk  sky130_fd_pr__res_generic_m3 w=6 l=13.25
* Kelvin pair, drawn alike so that their I2 = I3 drops cancel
RVAS va  vas  sky130_fd_pr__res_generic_m3 w=1 l=80.88
RRSN rsn rsns sky130_fd_pr__res_generic_m3 w=1 l=80.88
* Va force line to HP1/HP4
RVAF vaf vafs sky130_fd_pr__res_generic_m2 w=3 l=131.02
* IOUT to the floor plan's edge
RIO  ioc iout sky130_fd_pr__res_generic_m3 w=1 l=18.74

* Route capacitance as drawn
Cw_rk   rk   vss 2.07f
Cw_vas  vas  vss 7.63f
Cw_rsns rsns vss 7.63f
Cw_vafs vafs vss 16.77f
Cw_iout iout vss 1.77f

* HP1/HP4 n-well at Va, for its leakage
* The kit has no n-well diode for ngspice, so its deep n-well diode stands in. Its capacitance
* doubles the well capacitance already in sense_hp's extraction.
XDNW vss vafs sky130_fd_pr__model__parasitic__diode_ps2dn area=4199 perim=270

* HN2/HN3 deep n-well, for its leakage
XDNS vss vcasn sky130_fd_pr__model__parasitic__diode_ps2dn area=87.75 perim=39.2
.ends sense_wiring
