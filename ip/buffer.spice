* Output buffer
.subckt buffer inp out vbp vdd vss
* OTA and divider as two cells, so that buffer_ac can break the loop at OUT between them
Xota inp fb out vbp vdd vss buffer_ota
Xfb  out fb vss buffer_fb
.ends buffer

* Two-stage Miller OTA
.subckt buffer_ota inp fb out vbp vdd vss
* Tail, ~4 uA for 2.2 V/us slew into Cc
XMP5 s vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58

* Input pair
* 144 um2 each for 1.28 mV pair sigma
* W/L 2.25 for the input range (DR6)
XMP1 x inp s vdd sky130_fd_pr__pfet_01v8_lvt w=18 l=8 ad=5.22 as=5.22 pd=36.58 ps=36.58
XMP2 d fb s vdd sky130_fd_pr__pfet_01v8_lvt w=18 l=8 ad=5.22 as=5.22 pd=36.58 ps=36.58

* Mirror load
* W/L 8 keeps VGS low at ff_hot (DR6)
* 288 um2 each, L = 6 for gain
XMN3 d d vss vss sky130_fd_pr__nfet_01v8 w=48 l=6 ad=13.92 as=13.92 pd=96.58 ps=96.58
XMN4 x d vss vss sky130_fd_pr__nfet_01v8 w=48 l=6 ad=13.92 as=13.92 pd=96.58 ps=96.58

* Second stage
* MP6 at ~25 uA puts p2 far above the loop crossover
XMP6 out vbp vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=2 ad=23.2 as=23.2 pd=160.58 ps=160.58
* MN6 is MN3's type so that V(x) tracks V(d). W/L 260 at a lower density offsets L=1's higher VGS,
* which keeps the systematic offset small.
XMN6 out x vss vss sky130_fd_pr__nfet_01v8 w=260 l=1 ad=75.4 as=75.4 pd=520.58 ps=520.58

* Output clamp
* MPC feeds X once OUT comes within about 0.1 V of VDD, so MN6 stays on in overload and OUT stays
* below VDD. Without it X fell to VSS, and its rise at recovery lifted OUT above VDD through Cc.
* W/L 8: wider leaks into X at VDD - 0.3 V when hot, narrower clamps too close to VDD.
XMPC x vbp out vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Miller compensation
* Rz above 1/gm6 moves the right-half-plane zero into the left half plane
XRZ x z vss sky130_fd_pr__res_high_po w=1 l=25
* Cc 1.8 pF, for 60 deg of phase margin into 2 pF
XCC z out sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* wire load estimate: x runs MN4/MP1/MPC drains to the MN6 gate and Rz (~40 um of met1)
Cw_x x vss 5f
* wire load estimate: d joins MP2 drain and the MN3/MN4 gates (~30 um of met1)
Cw_d d vss 4f
* wire load estimate: s, the tail node between MP5 and the pair (~20 um of met1)
Cw_s s vss 3f
* wire load estimate: z between Rz and the Miller cap (~10 um)
Cw_z z vss 2f
* wire load estimate: out runs from MP6/MN6 drains to Cc, R_F and the pin (~60 um of met2)
Cw_out out vss 8f
.ends buffer_ota

* Feedback divider, gain of 2
.subckt buffer_fb out fb vss
* R_F and R_G, four separate units
* 2.5 MOhm keeps the load on stage 2 light
* unit sigma 0.14 % for ~0.07 % gain sigma
XRF1 out f1 vss sky130_fd_pr__res_high_po w=0.35 l=630
XRF2 f1 fb vss sky130_fd_pr__res_high_po w=0.35 l=630
XRG1 fb g1 vss sky130_fd_pr__res_high_po w=0.35 l=630
XRG2 g1 vss vss sky130_fd_pr__res_high_po w=0.35 l=630
* C_F matches the fb node's own capacitance, so the divider stays 0.5 up to the crossover
XCF out fb sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5
* wire load estimate: fb joins the divider tap, C_F and the MP2 gate (~30 um of met1)
Cw_fb fb vss 4f
.ends buffer_fb
