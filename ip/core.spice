* Drawn core floor plan
.include sense_core.spice
.include sense_hp.spice
.include rarray.spice

* Sense stage and array as drawn, with the routes between them
* Each route that carries current is drawn as the kit's metal resistor, so the extraction holds it.
* vaw is HP1/HP4's well at Va, the force line's far end, for its stand-in diode one level up.
.subckt core rsp rsn iout vload vlo vcasn vsu vaw vss
Xsc rsp vas rsns d3 dp1 dp4 ioc vcasn vsu vss sense_core
Xhp dp1 dp4 d3 vaw vss sense_hp
Xra rk va vaf vlr vlf vss rarray
Xrt rsp rk va vas rsn rsns vaf vaw vlr vload vlf vlo ioc iout core_routes
.ends core

* The same, open at the D3 link for the loop's gain
.subckt core_open rsp rsn iout vload vlo vcasn vsu vaw vss d3 d3h
Xsc rsp vas rsns d3 dp1 dp4 ioc vcasn vsu vss sense_core
Xhp dp1 dp4 d3h vaw vss sense_hp
Xra rk va vaf vlr vlf vss rarray
Xrt rsp rk va vas rsn rsns vaf vaw vlr vload vlf vlo ioc iout core_routes
.ends core_open

* Routes between the leaves
.subckt core_routes rsp rk va vas rsn rsns vaf vaw vlr vload vlf vlo ioc iout
* RSP to R_K, wide, as 1 Ohm in series with R_K is -0.04 % of gain
RRK  rsp rk  sky130_fd_pr__res_generic_m3 w=6 l=11.95
* Kelvin pair, drawn alike so that their I2 = I3 drops cancel
* The va line's via2 stack at the array (1.1 Ohm, in no extraction) and its longer run inside sense_core
* leave it about 1.9 Ohm above the rsn line, a -0.009 % gain term at most.
RVAS va  vas  sky130_fd_pr__res_generic_m3 w=1 l=78.28
RRSN rsn rsns sky130_fd_pr__res_generic_m3 w=1 l=77.18
* Va force line to HP1/HP4
RVAF vaf vaw  sky130_fd_pr__res_generic_m2 w=3 l=120.47
* R_L's ends to the floor plan's edge
RLD  vlr vload sky130_fd_pr__res_generic_m1 w=2 l=11.15
RLO  vlf vlo   sky130_fd_pr__res_generic_m1 w=2 l=11.15
* IOUT to the floor plan's edge
RIO  ioc iout  sky130_fd_pr__res_generic_m3 w=1 l=16.25
.ends core_routes
