* Bias generator
.subckt bias ibias rsp vcasn vsu vbp vcasp vcasn_lv vdd vss

* NMOS reference, MNB3 at 1.7:5
* L = 4 for low lambda, as these currents set only bias points
XMNB0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMNB1 vbp   ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMNB2 vcasp ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMNB3 nh    ibias vss vss sky130_fd_pr__nfet_01v8 w=1.7 l=4 ad=0.493 as=0.493 pd=3.98 ps=3.98

* VBP reference
* Keep MPB at w=2 l=2 and 1 uA, the buffer is sized against it.
XMPB vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* VCASN_LV feed, 1 uA into MPF
XMPCN vcasn_lv vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Start-up feed, ~0.2 uA into VSU
* Two l=4.5 in series, because MNK's channel charge pulls VSU about 1 mV below VSS when m1 falls.
* A single device then saw more than VDD.
XMPSUa su  vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPSUb vsu vbp su  vdd sky130_fd_pr__pfet_01v8 w=2 l=4.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* VCASP diode
* W/L 1/4 puts VSG about 0.25 V above the outmirror cascodes', the PMOS units' VSD
XMPCP vcasp vcasp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* HV cascode over MNB3, gate at VDD
* takes the rail drop and keeps MNB3's drain below 1.8 V
XMNH0 pd1 vdd nh vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.5 as=0.5 pd=3 ps=3
* HV PMOS mirror 1:2 from RSP
* L = 16 for output resistance over the rail range
* MPD1 is a diode in series under MPH0, not a mirror device. It takes one VSG off MNH0, whose impact
* ionisation at a 9 V rail inflated the reference.
XMPH0  ph    ph rsp rsp sky130_fd_pr__pfet_g5v0d10v5 w=1 l=16 ad=0.5 as=0.5 pd=3 ps=3
XMPD1  pd1  pd1 ph  rsp sky130_fd_pr__pfet_g5v0d10v5 w=1 l=16 ad=0.5 as=0.5 pd=3 ps=3
XMPH1a vcasn ph rsp rsp sky130_fd_pr__pfet_g5v0d10v5 w=1 l=16 ad=0.5 as=0.5 pd=3 ps=3
XMPH1b vcasn ph rsp rsp sky130_fd_pr__pfet_g5v0d10v5 w=1 l=16 ad=0.5 as=0.5 pd=3 ps=3

* VCASN replica, HN1's unit over MN1's
* At about their largest density, so that VCASN tracks HN1's need over process and temperature.
* A higher VCASN puts MN2/MN3's drains above the 01v8 rating at zero current.
XMNR1 vcasn vcasn r1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
* Slow VCASN's rise when IBIAS arrives, so that the mirror sinks before HN2/HN3 turn on.
* Otherwise MN2/MN3's drains follow VCASN above the 01v8 rating.
XCVC vcasn vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* Two l=7 in series, because w=0.42 l=20 has no valid model at ss
XMNR2a r1 r1 r2  vss sky130_fd_pr__nfet_01v8 w=0.42 l=7 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNR2b r2 r1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=7 ad=0.12 as=0.12 pd=1.42 ps=1.42

* wire load estimate: VCASN runs from the replica to HN1..HN4 in the sense stage (~200 um of met2)
Cw_vcasn vcasn vss 20f
* wire load estimate: VBP runs to the buffer's MP5/MP6 (~150 um of met1)
Cw_vbp vbp vss 15f
* wire load estimate: VSU runs to the sense stage's MK0/MK1 (~200 um of met1)
Cw_vsu vsu vss 20f
* wire load estimate: VCASP to the outmirror's cascode row (~100 um of met1)
Cw_vcasp vcasp vss 10f
* wire load estimate: VCASN_LV to the outmirror's MPF and MNC (~100 um of met1)
Cw_vcnlv vcasn_lv vss 10f
* wire load estimate: NB (ibias) gate line to MNB1..MNB3 (~40 um of met1)
Cw_nb ibias vss 4f
* wire load estimate: PH, the HV PMOS gate line (~30 um) and NH (~10 um)
Cw_ph ph vss 3f
Cw_nh nh vss 1f
* wire load estimate: R1, R2 inside the replica (~10 um each)
Cw_r1 r1 vss 1f
Cw_r2 r2 vss 1f
.ends bias
