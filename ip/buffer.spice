* Output buffer
.subckt buffer inp out vbp vdd vss
* OTA and divider as two cells, so that buffer_ac can break the loop at OUT between them
Xota inp fb out vbp vdd vss buffer_ota
Xfb  out fb vss buffer_fb
.ends buffer

* Two-stage Miller OTA
.subckt buffer_ota inp fb out vbp vdd vss
* Tail, ~8 uA
XMP5 s vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58

* Input pair
* 144 um2 each for 1.28 mV pair sigma
* W/L 2.25 for the input range (DR6)
* The n-well at VDD couples VDD ripple into both gates. FB's divider matches INP's 25 kOhm source,
* so the two see the same ripple (DR29).
XMP1 x inp s vdd sky130_fd_pr__pfet_01v8_lvt w=18 l=8 ad=5.22 as=5.22 pd=36.58 ps=36.58
XMP2 d fb s vdd sky130_fd_pr__pfet_01v8_lvt w=18 l=8 ad=5.22 as=5.22 pd=36.58 ps=36.58

* Mirror load
* W/L 8 keeps VGS low at ff_hot (DR6)
* 72 um2 each puts the mirror pole near 15 MHz, five times the loop's crossover
XMN3 d d vss vss sky130_fd_pr__nfet_01v8 w=24 l=3 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMN4 x d vss vss sky130_fd_pr__nfet_01v8 w=24 l=3 ad=6.96 as=6.96 pd=48.58 ps=48.58

* Second stage
* MP6 at ~60 uA sources the ADC's 2 pF from 0 V to 1.1 V in well under 100 ns (DR27)
XMP6 out vbp vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=2 ad=58 as=58 pd=400.58 ps=400.58
* MN6 is MN3's type so that V(x) tracks V(d). W/L 300 at its current holds the systematic offset
* under 0.1 mV.
XMN6 out x vss vss sky130_fd_pr__nfet_01v8 w=300 l=1 ad=87 as=87 pd=600.58 ps=600.58

* OUT keeper, two diodes from VDD
* Until IBIAS arrives MN6 is off, and VBP's fall as it does is coupled into OUT through MP6's gate
* overlap. Without the keeper OUT went 4.5 mV below VSS, past MP6's 1.98 V rating at VDD 1.98 V.
* Two in series keep each below the rating, and they carry almost nothing once OUT is up.
XMPKa k k vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPKb out out k vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Output clamp
* MPC feeds X once OUT comes within about 0.1 V of VDD, so MN6 stays on in overload and OUT stays
* below VDD. Without it X fell to VSS, and its rise at recovery lifted OUT above VDD through Cc.
XMPC x vbp out vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Miller compensation
* Cc 0.68 pF puts the closed-loop pole near 4 MHz; Rz 10 kOhm moves its zero into the left half plane.
XRZ x z vss sky130_fd_pr__res_high_po w=1 l=30
XCC z out sky130_fd_pr__cap_mim_m3_1 w=18.5 l=18.5
* wire load estimate: x runs MN4/MP1/MPC drains to the MN6 gate and Rz (~40 um of met1)
Cw_x x vss 5f
* wire load estimate: d joins MP2 drain and the MN3/MN4 gates (~30 um of met1)
Cw_d d vss 4f
* wire load estimate: s, the tail node between MP5 and the pair (~20 um of met1)
Cw_s s vss 3f
* wire load estimate: z between Rz and the Miller cap (~10 um)
Cw_z z vss 2f
* wire load estimate: k between the keeper's halves (~2 um)
Cw_k k vss 0.2f
* wire load estimate: out runs from MP6/MN6 drains to Cc, R_F and the pin (~60 um of met2)
Cw_out out vss 8f
.ends buffer_ota

* Feedback divider, gain of 2
.subckt buffer_fb out fb vss
* R_F and R_G, four separate units of 25 kOhm
* R_F || R_G is 25 kOhm, INP's source impedance (R_L), so the pair's gates take equal VDD ripple from
* their n-well. At 1.3 MOhm a side, a mismatch between C_F and FB's own capacitance also left a tail
* of several mV for microseconds after the ADC's kick.
XRF1 out f1 vss sky130_fd_pr__res_high_po w=1.41 l=107
XRF2 f1 fb vss sky130_fd_pr__res_high_po w=1.41 l=107
XRG1 fb g1 vss sky130_fd_pr__res_high_po w=1.41 l=107
XRG2 g1 vss vss sky130_fd_pr__res_high_po w=1.41 l=107
* C_F for the crossover's phase
XCF out fb sky130_fd_pr__cap_mim_m3_1 w=15 l=15
* wire load estimate: fb joins the divider tap, C_F and the MP2 gate (~30 um of met1)
Cw_fb fb vss 4f
.ends buffer_fb
