* Replica and load resistor array
.subckt rarray rsp va vaf vload vlo vss

* One res_high_po unit throughout, 2.50 kOhm at tt
* w=2.85, the kit's widest standard width below 5.73, for matching. Keep the units as separate
* instances, so that each draws its own mismatch.

* R_K, one unit's value on four units' area (DR10)
* lower heads joined at va, the Kelvin sense
XRK1 rsp ka vss sky130_fd_pr__res_high_po w=2.85 l=20.7
XRK2 ka  va vss sky130_fd_pr__res_high_po w=2.85 l=20.7
XRK3 rsp kb vss sky130_fd_pr__res_high_po w=2.85 l=20.7
XRK4 kb  va vss sky130_fd_pr__res_high_po w=2.85 l=20.7

* Force strap, I1 + I4 outside the sensed drop
RVF va vaf sky130_fd_pr__res_generic_m1 w=2 l=4

* R_L, ten units in series
* vlo is R_L's own foot, on metal to its pin. The level above joins it to VSS at one point.
XRL1  vload nl1 vss sky130_fd_pr__res_high_po w=2.85 l=20.7
XRL2  nl1   nl2 vss sky130_fd_pr__res_high_po w=2.85 l=20.7
XRL3  nl2   nl3 vss sky130_fd_pr__res_high_po w=2.85 l=20.7
XRL4  nl3   nl4 vss sky130_fd_pr__res_high_po w=2.85 l=20.7
XRL5  nl4   nl5 vss sky130_fd_pr__res_high_po w=2.85 l=20.7
XRL6  nl5   nl6 vss sky130_fd_pr__res_high_po w=2.85 l=20.7
XRL7  nl6   nl7 vss sky130_fd_pr__res_high_po w=2.85 l=20.7
XRL8  nl7   nl8 vss sky130_fd_pr__res_high_po w=2.85 l=20.7
XRL9  nl8   nl9 vss sky130_fd_pr__res_high_po w=2.85 l=20.7
XRL10 nl9   vlo vss sky130_fd_pr__res_high_po w=2.85 l=20.7

* End dummies
XRD1 vss vss vss sky130_fd_pr__res_high_po w=2.85 l=20.7
XRD2 vss vss vss sky130_fd_pr__res_high_po w=2.85 l=20.7
.ends rarray
