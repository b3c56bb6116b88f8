* Replica and load resistor array
.subckt rarray rsp va vaf vload vss

* One unit throughout: res_high_po w=2.85 l=20.7, 2.50 kOhm at tt. 2.85 um is the kit's widest
* standard width below 5.73 (sigma ~ 1/sqrt(w l)). Separate instances, so each draws its own mismatch.

* R_K: two series pairs in parallel, one unit's value with four units' area (DR10). Their lower
* heads join at va, the Kelvin sense to HP2's source.
XRK1 rsp ka vss sky130_fd_pr__res_high_po w=2.85 l=20.7
XRK2 ka  va vss sky130_fd_pr__res_high_po w=2.85 l=20.7
XRK3 rsp kb vss sky130_fd_pr__res_high_po w=2.85 l=20.7
XRK4 kb  va vss sky130_fd_pr__res_high_po w=2.85 l=20.7

* Force tap: the met1 strap from the R_K heads to the vaf pin carries I1 + I4 outside the sensed drop.
RVF va vaf sky130_fd_pr__res_generic_m1 w=2 l=4

* R_L: ten units in series, 0.11..0.55 V at (9/4) I4 = 4.4..22 uA.
XRL1  vload nl1 vss sky130_fd_pr__res_high_po w=2.85 l=20.7
XRL2  nl1   nl2 vss sky130_fd_pr__res_high_po w=2.85 l=20.7
XRL3  nl2   nl3 vss sky130_fd_pr__res_high_po w=2.85 l=20.7
XRL4  nl3   nl4 vss sky130_fd_pr__res_high_po w=2.85 l=20.7
XRL5  nl4   nl5 vss sky130_fd_pr__res_high_po w=2.85 l=20.7
XRL6  nl5   nl6 vss sky130_fd_pr__res_high_po w=2.85 l=20.7
XRL7  nl6   nl7 vss sky130_fd_pr__res_high_po w=2.85 l=20.7
XRL8  nl7   nl8 vss sky130_fd_pr__res_high_po w=2.85 l=20.7
XRL9  nl8   nl9 vss sky130_fd_pr__res_high_po w=2.85 l=20.7
XRL10 nl9   vss vss sky130_fd_pr__res_high_po w=2.85 l=20.7

* Dummies at both ends of the row
XRD1 vss vss vss sky130_fd_pr__res_high_po w=2.85 l=20.7
XRD2 vss vss vss sky130_fd_pr__res_high_po w=2.85 l=20.7
.ends rarray
