* Sense stage
.subckt sense rsp rk va vaf rsn iout vcasn vsu vss
Xcore rsp vas rsns d3 dp1 dp4 ioc vcasn vsu vss sense_core
Xhp   dp1 dp4 d3 vafs vss sense_hp
Xwire rsp rk va vas vaf vafs rsn rsns iout ioc vcasn vss sense_wiring
.ends sense

* Sense stage routes and well diodes
.subckt sense_wiring rsp rk va vas vaf vafs rsn rsns iout ioc vcasn vss

* Routes as drawn in the floor plan, each with the via stacks in its path as added length
* RSP to R_K, wide, as 1 Ohm in series with R_K is -0.04 % of gain
RRK  rsp rki sky130_fd_pr__res_generic_m3 w=6 l=13.25
* rarray's own paths in series with R_K, as met1 squares
* From the drawn geometry (layout/paths.py): rsp feed, va strap and half of each branch link, 0.935 Ohm
RRKI rki rk  sky130_fd_pr__res_generic_m1 w=1 l=7.48
* Kelvin pair, drawn alike so that their I2 = I3 drops cancel
* The va line's via2 stack at the array and its longer run inside sense_core leave it 1.9 Ohm above the
* rsn line, a -0.009 % gain term at most.
RVAS va  vasr  sky130_fd_pr__res_generic_m3 w=1 l=105.07
RRSN rsn rsnsr sky130_fd_pr__res_generic_m3 w=1 l=80.88
* Their runs inside sense_core to HP2's and HP3's sources, as met1 squares (layout/paths.py)
RVASI vasr  vas  sky130_fd_pr__res_generic_m1 w=1 l=23.11
RRSNI rsnsr rsns sky130_fd_pr__res_generic_m1 w=1 l=16.70
* Va force line to HP1/HP4
RVAF vaf vafs sky130_fd_pr__res_generic_m2 w=3 l=138.48
* IOUT to the floor plan's edge
RIO  ioc iout sky130_fd_pr__res_generic_m3 w=1 l=17.55

* Route capacitance as drawn
Cw_rk   rki  vss 2.07f
Cw_vas  vas  vss 7.63f
Cw_rsns rsns vss 7.63f
Cw_vafs vafs vss 16.98f
Cw_iout iout vss 1.66f

* HP1/HP4 n-well at Va, for its leakage
* The kit has no n-well diode for ngspice, so its deep n-well diode stands in. Its capacitance
* doubles the well capacitance already in sense_hp's extraction.
XDNW vss vafs sky130_fd_pr__model__parasitic__diode_ps2dn area=4199 perim=270

* HN2/HN3 deep n-well, for its leakage
XDNS vss vcasn sky130_fd_pr__model__parasitic__diode_ps2dn area=87.75 perim=39.2
.ends sense_wiring
