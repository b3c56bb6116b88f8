* Bias generator
.subckt bias ibias rsp vcasn vsu vbp vcasp vcasn_lv vdd vss

* --- NMOS reference: MNB0 diode takes IBIAS (VGS ~0.5..0.7 V); MNB1/MNB2 copy 1:1, MNB3 copies 1.7:5
* (0.27 uA at tt; narrow-width effects make it less than 0.34).
* L = 4 keeps lambda small for drains at 0.2..1.2 V; these currents set no gain, only bias points.
XMNB0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMNB1 vbp   ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMNB2 vcasp ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMNB3 nh    ibias vss vss sky130_fd_pr__nfet_01v8 w=1.7 l=4 ad=0.493 as=0.493 pd=3.98 ps=3.98

* --- VBP: the buffer's reference, exactly W=2 L=2 at 1 uA (the buffer was sized against it).
XMPB vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* --- MPCN: 1:1 copy of MPB, 1 uA into outmirror's MPF (in triode when VCASN_LV nears VDD at ss, harmless).
XMPCN vcasn_lv vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* --- MPSU: W=2 L=9, W/L 2/9 against MPB's 1 -> ~0.2 uA into VSU; saturated down to VSU = 0 (VSD up to VDD).
XMPSU vsu vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=9 ad=0.58 as=0.58 pd=4.58 ps=4.58
* --- MPCP: VCASP = VDD - VSG_MPCP. W/L = 1/4 (strong inversion, VSG ~1.5 V at tt) puts VSG_MPCP about 0.25 V
* above the outmirror cascodes' VSG (W/L 8, weak inversion): that difference is the PMOS units' VSD.
XMPCP vcasp vcasp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* --- MNH0: HV NMOS cascode over MNB3, gate at VDD: takes the rail drop (RSP - 2 VSG_MPH - (VDD - VGS) ~1.2..6.5 V)
* and holds MNB3's drain at VDD - VGS_MNH0 ~0.8..1.4 V (below 1.8 V). w=1 l=4: current set by MNB3.
XMNH0 pd1 vdd nh vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.5 as=0.5 pd=3 ps=3
* --- MPH0 -> MPH1a/b: HV PMOS mirror 1:2 from RSP. L = 16 for output resistance: the replica drain sits at
* RSP - 1.5..6 V, the diode at RSP - ~1.4 V; the residual (+17 % from 4.5 to 9 V) only moves the density.
* MPD1: HV PMOS diode in series under MPH0, not a mirror device: it takes one VSG off MNH0, whose impact
* ionisation at VDS ~7.8 V added 50 % to the reference at 9 V.
XMPH0  ph    ph rsp rsp sky130_fd_pr__pfet_g5v0d10v5 w=1 l=16 ad=0.5 as=0.5 pd=3 ps=3
XMPD1  pd1  pd1 ph  rsp sky130_fd_pr__pfet_g5v0d10v5 w=1 l=16 ad=0.5 as=0.5 pd=3 ps=3
XMPH1a vcasn ph rsp rsp sky130_fd_pr__pfet_g5v0d10v5 w=1 l=16 ad=0.5 as=0.5 pd=3 ps=3
XMPH1b vcasn ph rsp rsp sky130_fd_pr__pfet_g5v0d10v5 w=1 l=16 ad=0.5 as=0.5 pd=3 ps=3
* --- Replica stack for VCASN, 0.43..0.6 uA: HN1's unit over MN1's at about their largest density
* (HN1 2.75 uA in w=2 l=1, MN1 2.75 uA in w=4 l=16 at I1 = 11 uA), so VCASN tracks what HN1 needs over
* process and temperature. HN1 runs in triode with 0.3..0.5 V of VGS - Vth to spare at 2.2 A; a higher
* VCASN puts MN2/MN3's drains above the 01v8 rating at zero current.
XMNR1 vcasn vcasn r1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
* CVC: 1 pF holds VCASN's rise to ~0.5 V/us when IBIAS arrives, so the loop's mirror is sinking
* before HN2/HN3 turn on; otherwise MN2/MN3's drains follow VCASN above the 01v8 rating.
XCVC vcasn vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* Two w=0.42 l=7 in series: W/L 0.03 against MN1's 0.25. w=0.42 l=20 has no valid model at ss.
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
