* Sense stage core
.subckt sense_core rsp va rsn d3 dp1 dp4 iout vcasn vsu vss

* Offset pair HP2/HP3, two units each (ABBA in the layout), 420 um2 a device for 2.5 mV 3-sigma at
* 12 mV.um. L=20, the kit's longest: W/L ~1 keeps them in weak inversion at 0.4..2.7 uA.
* Their n-well is at RSP, so both see Vsb = Vshunt at balance.
XHP2a g  g va  rsp sky130_fd_pr__pfet_g5v0d10v5 w=10.5 l=20 ad=5.25 as=5.25 pd=22 ps=22
XHP2b g  g va  rsp sky130_fd_pr__pfet_g5v0d10v5 w=10.5 l=20 ad=5.25 as=5.25 pd=22 ps=22
XHP3a d3 g rsn rsp sky130_fd_pr__pfet_g5v0d10v5 w=10.5 l=20 ad=5.25 as=5.25 pd=22 ps=22
XHP3b d3 g rsn rsp sky130_fd_pr__pfet_g5v0d10v5 w=10.5 l=20 ad=5.25 as=5.25 pd=22 ps=22

* HV cascodes at VCASN, unit W=2 L=1. HN1:HN2 = 4:1 = I1:I2, so all run at one density; HN4 = HN1.
XHN1a dp1 vcasn m1   vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=1 as=1 pd=5 ps=5
XHN1b dp1 vcasn m1   vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=1 as=1 pd=5 ps=5
XHN1c dp1 vcasn m1   vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=1 as=1 pd=5 ps=5
XHN1d dp1 vcasn m1   vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=1 as=1 pd=5 ps=5
XHN4a dp4 vcasn iout vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=1 as=1 pd=5 ps=5
XHN4b dp4 vcasn iout vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=1 as=1 pd=5 ps=5
XHN4c dp4 vcasn iout vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=1 as=1 pd=5 ps=5
XHN4d dp4 vcasn iout vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=1 as=1 pd=5 ps=5
* HN2 and HN3 each sit in an isolated p-well with the body at the source, so their impact-ionisation
* current returns into MN2/MN3 instead of leaving unequally by the substrate. The deep n-well is tied
* to VCASN (DR9), which is low while VDD is absent.
XHN2  g   vcasn n2   n2  sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=1 as=1 pd=5 ps=5
XHN3  d3  vcasn n3   n3  sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=1 as=1 pd=5 ps=5
* 0.2 pF on n2 and n3: the 9 V/us rail ramp on G and D3 couples into them through HN2/HN3's drain
* junctions (~2 fF), which lifted MN2/MN3's drains to 2.8 V while the mirror was not yet sinking.
XCN2 n2 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCN3 n3 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* Ratio mirror MN1:MN2:MN3 = 4:1:1 sets m = 4; MNK (4) copies I1 for the start-up.
* Unit W=4 L=16: the I2/I3 match is the larger offset term, ~0.6 mV sigma at the shunt at this area.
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

* Va-D3 clamp (DR4), in its own n-well at Va: ~0.45 V each at the 1.3 V operating point (pA),
* 3.5..4 V across the stack in overload.
XCL1 c1 c1 va va sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3
XCL2 c2 c2 c1 va sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3
XCL3 d3 d3 c2 va sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3

* Start-up (DR1): 0.2 uA at VSU into MK0, mirrored 4:1 into D3 as a ~0.8 uA kick until MNK's copy of I1
* outruns the feed (10 % of I1 at 0.44 A). A 15:1 kick overshot to 1.6 V at zero current and then fired
* again every 40 us. MKD puts MK1's off-state leakage on G as well.
XMK0 vsu vsu vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.5 as=0.5 pd=3 ps=3
XMK1 d3  vsu vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=9 ps=9
XMKD g   vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=9 ps=9
.ends sense_core
