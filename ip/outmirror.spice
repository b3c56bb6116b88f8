* outmirror: output current mirror of railsense, I(vload) = (9/4) I(iin) (the datasheet's section Output mirror,
* not written yet).
* Ports: iin vload vcasp vcasn_lv vdd vss.
*   iin:      I4 = 2..11 uA flows in from the sense stage's HN4 source. MNI (4 units) is MN1's twin (type, L,
*             density), diode-connected, so V(iin) = V(m1) and HP1/HP4 see equal VSD (design review DR3).
*   NMOS 4:1: MNO (one unit, gate iin) cascoded by MNC, into the PMOS input unit MPI (I4/4 = 0.5..2.75 uA).
*   PMOS 1:9: MPI -> nine units MPO1..9, both sides cascoded by pfet_01v8 at VCASP (wide-swing form: the unit
*             gates GP hang on the input cascode's drain), so MPI and MPO see the same VSD at any current.
*   vload:    (9/4) I4 into R_L = 25 kOhm (rarray) and the buffer input: 0.11..0.55 V, 0.7 V reachable at 1.62 V.
*   vcasn_lv: the bias block sources ~1 uA here; MPF (lvt source follower, gate iin) sets it to V(iin) + VSG_F,
*             so MNC holds MNO's drain X1 near V(iin) as I4 moves (lambda: ~1.3 %/V on a
*             w=4 l=16 unit, an estimate: half the ~2.5 %/V of w=2 l=8).
*   vcasp:    gate of the PMOS cascodes, VDD - VSG of a pfet_01v8 replica in bias (tracks the cascodes).
* Supply: (1/4 + 9/4) I4 = 2.5 I4 from VDD (DR5); MPF's ~1 uA is the bias block's.
* Why lvt for the PMOS units: pfet_01v8 needs VSG 1.17..1.27 V at ss, -40 C (0.5..2.75 uA), which leaves
* VDD - VSG = 0.35..0.45 V for MNC over MNO while V(iin) is 0.70..0.83 V (ss_cold, transfer deck); the lvt unit needs 0.75..0.9 V.
* Junction areas: 0.29 um drain/source extension on every 01v8/lvt device (ad = 0.29 W, pd = 2 (W + 0.29)).
.subckt outmirror iin vload vcasp vcasn_lv vdd vss

* --- MNI: the input diode, MN1's twin: 4 separate units w=4 l=16 (64 um2 each; 4x the first cut's area, which by
* Pelgrom should halve the MNI:MNO ratio error, sigma 0.79 % with w=2 l=8 units; not re-measured).
* V(iin) = V(m1) = 0.60..0.83 V over 0.44..2.2 A at tt, ss_cold and ff_hot (transfer deck, schematic).
XMNIa iin iin vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNIb iin iin vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNIc iin iin vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNId iin iin vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
* --- MNO: one unit of the same size: 4:1 by unit count (I4/4 = 0.5..2.75 uA).
XMNO x1 iin vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
* --- MNC: NMOS cascode, W/L = 16 keeps it in weak inversion (VGS moves ~90 mV over 0.5..2.75 uA) and its
* VDS(sat) ~0.1 V, so X1 can sit close to V(iin) under GP at 1.62 V.
XMNC gp vcasn_lv x1 vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* --- MPF: level shifter for MNC's gate, VCASN_LV = V(iin) + VSG_F(~1 uA). W/L = 3/4 chosen so VSG_F ~ VGS_MNC:
* X1 - V(iin) = +0.05..-0.15 V over 2..11 uA at tt and ff_hot; at ss, -40 C, 1.62 V, above ~6 uA GP leaves no room
* and X1 falls up to 0.2 V below V(iin) (-0.4 % at 11 uA) (outmirror block runs with the w=2 l=8 units).
* Own n-well tied to its source (no body effect).
XMPF vss iin vcasn_lv vcasn_lv sky130_fd_pr__pfet_01v8_lvt w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
* --- MPI and MPO1..9: PMOS units, lvt w=12 l=8 (96 um2): W/L = 1.5 keeps VSG >= 0.3 V at ff, 125 C, 0.5 uA (room
* for the unit's VSD plus the input cascode's), and <= ~0.85 V at ss, -40 C (headroom of GP for MNC over MNO).
* L = 8: the unit's VSD is matched by the cascodes anyway, L only trims lambda residue and mismatch.
* Larger units (w=24 l=16) cut the slope sigma only to 0.31 % and put four times the gate area on GP,
* which MNC slews at I4/4: settling went from 9.3 to 14.9 us.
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
* --- MPCI, MPCO1..9: PMOS cascodes at VCASP, one per unit so each runs at the unit's density (P1 = P2 to ~2 mV).
* W/L = 8 (weak inversion, VSG moves ~80 mV over the current range). 128 um2 each: their VSG mismatch
* sets P1 - P2, and the units' lambda turns it into the mirror's largest ratio error (slope sigma 0.42 %
* at w=16 l=2, 0.34 % at w=32 l=4, 60-sample block run at tt).
XMPCI  gp    vcasp p1 vdd sky130_fd_pr__pfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMPCO1 vload vcasp p2 vdd sky130_fd_pr__pfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMPCO2 vload vcasp p2 vdd sky130_fd_pr__pfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMPCO3 vload vcasp p2 vdd sky130_fd_pr__pfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMPCO4 vload vcasp p2 vdd sky130_fd_pr__pfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMPCO5 vload vcasp p2 vdd sky130_fd_pr__pfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMPCO6 vload vcasp p2 vdd sky130_fd_pr__pfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMPCO7 vload vcasp p2 vdd sky130_fd_pr__pfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMPCO8 vload vcasp p2 vdd sky130_fd_pr__pfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMPCO9 vload vcasp p2 vdd sky130_fd_pr__pfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58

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
