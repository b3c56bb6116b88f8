* Output current mirror
.subckt outmirror iin vload vcasp vcasn_lv vdd vss

* Input diode
* MN1's twin in type, L and density, so V(iin) = V(m1) (DR3)
XMNIa iin iin vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNIb iin iin vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNIc iin iin vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNId iin iin vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
* NMOS 4:1 output unit
XMNO x1 iin vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
* NMOS cascode
* W/L 16 for weak inversion and a low VDS(sat) at 1.62 V
* Two fingers with the drain between them: GP's capacitance to VSS is mirrored nine times into VLOAD.
XMNC gp vcasn_lv x1 vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
* X1 hold, 34 fF to VDD
* X1 floats while MNO and MNC are both off in a rail ramp, and VCASN_LV's rise lifted it past the
* rating. The far plate is on VDD, so VDD ripple feeds MNC a current that offsets the one that GP's
* ~30 fF to VSS draws from the PMOS diode.
XCX1 x1 vdd sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* Cascode gate follower
* W/L 3/4 so VSG_F matches VGS_MNC and X1 follows V(iin). Own n-well at its source, no body effect.
* At ss, -40 C and 1.62 V, GP runs out of room at the top currents and X1 falls below V(iin).
XMPF vss iin vcasn_lv vcasn_lv sky130_fd_pr__pfet_01v8_lvt w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58

* PMOS 1:9 units
* Use lvt here: pfet_01v8 units leave MNC and MNO no headroom at ss, -40 C and 1.62 V.
XMPI  p1 gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMPO1 p2 gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMPO2 p2 gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMPO3 p2 gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMPO4 p2 gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMPO5 p2 gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMPO6 p2 gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMPO7 p2 gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMPO8 p2 gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMPO9 p2 gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58

* PMOS cascodes at VCASP, one a unit
* 128 um2 each, as their VSG mismatch sets the slope error
* (0.34 % sigma in the 60-sample block run at tt, schematic)
* Two fingers with the drain between them halve the drain area on VLOAD, whose n-well is VDD.
* MPCI is drawn the same way, so that its VSG still matches.
XMPCI  gp    vcasp p1 vdd sky130_fd_pr__pfet_01v8 w=32 l=4 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16
XMPCO1 vload vcasp p2 vdd sky130_fd_pr__pfet_01v8 w=32 l=4 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16
XMPCO2 vload vcasp p2 vdd sky130_fd_pr__pfet_01v8 w=32 l=4 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16
XMPCO3 vload vcasp p2 vdd sky130_fd_pr__pfet_01v8 w=32 l=4 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16
XMPCO4 vload vcasp p2 vdd sky130_fd_pr__pfet_01v8 w=32 l=4 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16
XMPCO5 vload vcasp p2 vdd sky130_fd_pr__pfet_01v8 w=32 l=4 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16
XMPCO6 vload vcasp p2 vdd sky130_fd_pr__pfet_01v8 w=32 l=4 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16
XMPCO7 vload vcasp p2 vdd sky130_fd_pr__pfet_01v8 w=32 l=4 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16
XMPCO8 vload vcasp p2 vdd sky130_fd_pr__pfet_01v8 w=32 l=4 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16
XMPCO9 vload vcasp p2 vdd sky130_fd_pr__pfet_01v8 w=32 l=4 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16

* P2 to VSS, 75 fF
* The nine cascodes couple about as much from VCASP (gate overlap) and their n-well (drains) into
* VLOAD. The same capacitance on P2 takes that current back out of the units' output.
XCP2 p2 vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* VCASP to VDD, 1.8 pF
* VCASP comes from a 1 uA diode. Without this cap it lagged VDD at 1 MHz, and the units, whose VSD is
* only 0.13..0.23 V, turned the lag into output current.
XCVP vcasp vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* wire load estimate: GP runs along the ten PMOS unit gates and to MNC's drain (~150 um of met1)
Cw_gp gp vss 15f
* wire load estimate: P2 joins the nine unit drains to the nine cascode sources (~120 um of met1)
Cw_p2 p2 vss 12f
* wire load estimate: P1, input unit to its cascode (~10 um)
Cw_p1 p1 vss 1f
* wire load estimate: IIN, the MNI diode gates/drains, MNO and MPF gates (~40 um of met1)
Cw_iin iin vss 4f
* wire load estimate: X1, MNO to MNC (~10 um)
Cw_x1 x1 vss 1f
* wire load estimate: VCASN_LV, MPF source to MNC gate (~20 um; the run from bias is in bias)
Cw_vcn vcasn_lv vss 2f
* wire load estimate: VCASP along the ten cascode gates (~150 um of met1)
Cw_vcp vcasp vss 15f
* wire load estimate: VLOAD, the nine cascode drains to the pin (~80 um of met1)
Cw_vload vload vss 8f
.ends outmirror
