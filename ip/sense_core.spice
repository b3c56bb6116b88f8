* Sense stage core
.subckt sense_core rsp va rsn d3 dp1 dp4 iout vcasn vsu vss

* Offset pair HP2/HP3, ABBA
* 420 um2 a device for 2.5 mV 3-sigma at 12 mV.um
* W/L ~1 at L=20 for weak inversion
* n-well at RSP, so both see Vsb = Vshunt at balance
XHP2a g  g va  rsp sky130_fd_pr__pfet_g5v0d10v5 w=10.5 l=20 ad=5.25 as=5.25 pd=22 ps=22
XHP2b g  g va  rsp sky130_fd_pr__pfet_g5v0d10v5 w=10.5 l=20 ad=5.25 as=5.25 pd=22 ps=22
XHP3a d3 g rsn rsp sky130_fd_pr__pfet_g5v0d10v5 w=10.5 l=20 ad=5.25 as=5.25 pd=22 ps=22
XHP3b d3 g rsn rsp sky130_fd_pr__pfet_g5v0d10v5 w=10.5 l=20 ad=5.25 as=5.25 pd=22 ps=22

* HV cascodes at VCASN
* HN1:HN2 = 4:1 = I1:I2 and HN4 = HN1, so all run at one density
XHN1a dp1 vcasn m1   vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=1 as=1 pd=5 ps=5
XHN1b dp1 vcasn m1   vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=1 as=1 pd=5 ps=5
XHN1c dp1 vcasn m1   vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=1 as=1 pd=5 ps=5
XHN1d dp1 vcasn m1   vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=1 as=1 pd=5 ps=5
XHN4a dp4 vcasn iout vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=1 as=1 pd=5 ps=5
XHN4b dp4 vcasn iout vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=1 as=1 pd=5 ps=5
XHN4c dp4 vcasn iout vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=1 as=1 pd=5 ps=5
XHN4d dp4 vcasn iout vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=1 as=1 pd=5 ps=5
* HN2 and HN3 sit in isolated p-wells, body at source, so that their impact-ionisation current returns
* into MN2/MN3 and not unequally into the substrate. The deep n-well is at VCASN, low while VDD is absent (DR9).
XHN2  g   vcasn n2   n2  sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=1 as=1 pd=5 ps=5
XHN3  d3  vcasn n3   n3  sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=1 as=1 pd=5 ps=5
* Hold n2 and n3 during the rail ramp. It couples in through HN2/HN3's drain junctions and lifted
* MN2/MN3's drains above their rating while the mirror was not yet sinking.
XCN2 n2 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCN3 n3 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* Ratio mirror 4:1:1, MNK copies I1
* 64 um2 units, as the I2/I3 match is the larger offset term (~0.6 mV sigma at the shunt)
XMN1a m1  m1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN1b m1  m1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN1c m1  m1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN1d m1  m1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2  n2  m1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN3  n3  m1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNKa vsu m1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNKb vsu m1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNKc vsu m1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNKd vsu m1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Va-D3 clamp, own n-well at Va (DR4)
* Three minimum HV diodes in series, 3.5..4 V, pA at 1 V
XCL1 c1 c1 va va sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3
XCL2 c2 c2 c1 va sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3
XCL3 d3 d3 c2 va sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3

* Start-up kick (DR1)
* MK1 feeds D3 until MNK's copy of I1 outruns VSU. Keep MK0:MK1 at 1:4, a 15:1 kick overshot at
* zero current and fired again.
XMK0 vsu vsu vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.5 as=0.5 pd=3 ps=3
XMK1 d3  vsu vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=9 ps=9
* MK1's leakage twin on G
XMKD g   vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=9 ps=9
.ends sense_core
