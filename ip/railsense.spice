* Current monitor channel
.subckt railsense rsp rsn out ibias vdd vss
* R_L's foot vlo meets VSS here, at the buffer's R_G foot, at one point
Xcore   rsp rsn iout vload vss vcasn vsu vaw vss core
Xwells  vaw vcasn vss core_wells
Xmirror iout vload vcasp vcasn_lv vdd vss outmirror
Xbias   ibias rsp vcasn vsu vbp vcasp vcasn_lv vdd vss bias
Xbuffer vload out vbp vdd vss buffer
.ends railsense

* Well diodes of the drawn core
* The kit has no n-well diode for ngspice, so its deep n-well diode stands in for HP1/HP4's n-well at
* Va, for its leakage. Its capacitance doubles the well capacitance already in the core's extraction.
.subckt core_wells vaw vcasn vss
XDNW vss vaw sky130_fd_pr__model__parasitic__diode_ps2dn area=4199 perim=270
* HN2/HN3 deep n-well, for its leakage
XDNS vss vcasn sky130_fd_pr__model__parasitic__diode_ps2dn area=87.75 perim=39.2
.ends core_wells
