* Current monitor channel
.include sense.spice
.subckt railsense rsp rsn out ibias vdd vss
Xsense  rsp rk va vaf rsn iout vcasn vsu vss sense
Xrarray rk va vaf vlr vlf vss rarray
Xrwire  vlr vload vlf vss rarray_wiring
Xmirror iout vload vcasp vcasn_lv vdd vss outmirror
Xbias   ibias rsp vcasn vsu vbp vcasp vcasn_lv vdd vss bias
Xbuffer vload out vbp vdd vss buffer
.ends railsense

* Load array routes
.subckt rarray_wiring vlr vload vlf vss

* R_L's ends to the floor plan's edge, as drawn, each with its via1 stack as added length
* vlo's route ends where the buffer's R_G foot meets VSS, so R_L returns at one point.
RLD vload vld sky130_fd_pr__res_generic_m1 w=2 l=16.65
RLO vlo   vss sky130_fd_pr__res_generic_m1 w=2 l=16.65

* rarray's own paths in series with R_L, as met1 squares
* From the drawn geometry (layout/paths.py): vload feed and the nine links 9.16 Ohm, the foot 1.10 Ohm
RLDI vld vlr sky130_fd_pr__res_generic_m1 w=1 l=73.28
RLOI vlf vlo sky130_fd_pr__res_generic_m1 w=1 l=8.78

* Route capacitance as drawn
Cw_vld vld vss 1.68f
Cw_vlo vlo vss 1.68f
.ends rarray_wiring
