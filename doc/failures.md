# railsense: design failures

One entry a failure: what failed (bench, corner, view), its cause, its fix. Figures name the run that
made them; all runs so far are on the schematic.

### Line error +39 % at a 9 V rail (sense stage with ideal VCASN and mirror twin, tt, schematic)
Scratch line run at 1.1 A, rail 4.5 -> 9 V: the output current I4 rose -0.08 % at 4.5 V, +1.2 % at 6.5 V,
+5 % at 7.5 V and +39 % at 9 V. Cause: HP1 and HP4 take the rail drop (VSD up to ~8.2 V) and the kit's
HV PMOS model has impact ionisation: their drain current exceeds the source current, the electrons
leaving by the n-well, which was at RSP, so that current bypassed R_K and the loop could not see it.
HN2/HN3 (VDS up to ~7 V) lost theirs to the substrate likewise, in unequal shares at G and D3
(Va - RSN -8.9 mV at 9 V). Fix: HP1, HP4 and the clamp in an n-well at Va (their substrate current is
drawn through R_K like the channel current); HN2 and HN3 each in an isolated p-well with the body at
the source. Now +0.22 % at tt and +0.24 % at ff_hot over 4.5 -> 9 V (same scratch run).

### Gain moved +3.7 % with the kit's p-well diode on HN2/HN3's sources (sense stage, tt, schematic)
Adding sky130_fd_pr__model__parasitic__diode_pw2dn from n2 and n3 to RSP (the isolated p-wells'
junctions) raised I4 from 4.884 uA to 5.068 uA at 1.1 A, while the diode reported a few pA and HN2's
reported drain current fell from 1.25 uA to 0.82 uA with MN2 still at 1.29 uA. Cause: not found yet
(the operating point of the same circuit also converged to a second state once probes were added).
Fix: none yet; the diodes are left out of the leaf, their leakage (~40 pA at 125 C) is an estimate, and
the item stands in signoff/pending until it is understood.

### HP2/HP3 well at Va moved the gain as well (sense stage, tt, schematic)
With HP2 and HP3 moved into the Va well together with the pw2dn diodes above, the same +3.7 % shift
appeared; with the diodes removed and HP2/HP3 back in their own well at RSP, I4 is 4.884 uA at 1.1 A
(ideal (4/9) x 11 uA = 4.889 uA). Kept: HP2/HP3 in a well at RSP, as the architecture plans.

### Output mirror out of headroom at ss, -40 C with pfet_01v8 units (outmirror block run, ss_cold, schematic)
VSG of pfet_01v8 was 1.17..1.27 V, leaving 0.35..0.45 V at 1.62 V for the NMOS unit and its cascode.
Fix: the PMOS 1:9 units are pfet_01v8_lvt; the cascodes stay pfet_01v8.

### Output mirror ratio error 2.5..5 % with a plain PMOS diode input (outmirror block run, schematic)
Cause: lvt lambda (~8 %/V at L = 4) with the output units' VSD 0.2..0.6 V away from the diode's.
A self-cascode (cascode gates on the diode) then left the units in deep triode (0.4..4.5 % error).
Fix: wide-swing cascoded input and outputs with the cascode gates on vcasp from bias.

### Fixed NMOS cascode gate in the 4:1 mirror moved its drain the wrong way (outmirror block run)
Fix: vcasn_lv is a current-fed node set inside outmirror by an lvt follower from iin, so the 4:1
output's drain follows V(iin). Left: -0.39 % at ss_cold, 11 uA (the drain falls up to 0.2 V below iin).

### Bias drew 1.7 uA from RSP at 9 V, budget 1.5 uA (bias block run, tt, schematic)
Cause: impact ionisation in the HV reference sink at VDS ~7.8 V added ~50 % to the reference.
Fix: a series HV PMOS diode under the reference's PMOS diode; now 0.76..1.0 uA from RSP.

### nfet_01v8 w=0.42 l=20 stops ngspice at ss ("Pclm < 0", a fatal model error) (bias block run)
Fix: three w=0.42 l=14 devices in series for the replica's 01v8 diode.

### Mismatch runs all gave one value (block mismatch run, tt)
Cause: the corner header's `.option seed=1` overrides a later seed line. Fix: one header copy a seed.

### Offset 4.79 mV at 3 sigma, limit 4.5 mV (transfer, tt, 30 mismatch samples, schematic, CI run)
Cause: the I2/I3 match of the sense stage's 01v8 mirror (MN2, MN3, w=2 l=8 units), not the HP2/HP3
pair: its current error divided by the pair's gm/I (~16 /V) gave ~1.2 mV sigma of the 1.4 mV total
(scratch decomposition over 30 samples: Va - RSN against ln(I2/I3)).
Fix: MN1, MN2, MN3, MNK and the output mirror's MNI/MNO (MN1's twin) as w=4 l=16 units (4x area,
same W/L): offset 2.94 mV at 3 sigma (signoff run); the channel's gain sigma 0.83 -> 0.63 %.

### loop_ac gave no figure with the break in the Va net (loop_ac, tt, schematic)
Cause: Va is both the loop's input (HP2's source) and its output (HP1/HP4's sources through R_K), so
a break there is no single-loop point: double injection read Tv ~2400, Ti ~2.5e-4, no crossover.
Fix: sense is two subcircuits, sense_core and sense_hp (same devices); loop_ac breaks D3 between
them, the point every path of the loop passes. A closed reference channel sits beside it, which
also lets signoff find the sense leaf (it takes a deck's cells from the names it instantiates).

### The planted HP3 fault was not counted as caught (signoff run, faults)
Cause: with HP3's source on Va the channel stops; the transfer bench then prints no figure by design
(DR8), and signoff counts a run with no figure as an error, not a catch.
Fix: a second planted fault that keeps the channel running, R_K drawn 3 % short (gain +3.2 %,
function_tt 3.23 % FS against 2 %), is caught; the HP3 fault stays as a listed miss.

### Start-up with VDD after the rail misses 25 us; slow output at zero current (modes, schematic)
What: 26.8 us at tt, 49.8 us at ff_hot (signoff run); the output overshoots to 1.6 V when the kick
fires at VDD/IBIAS arrival, then falls as about 1/t at zero current (64 -> 38 mV over 40..60 us, tt),
and the 0.44 A step after the reverse current takes 25.5 us at tt.
Cause (analysis of the tt waveform): every current of the loop scales with I1. At zero load current
the only error signal is 2.25 I1 R_K and the only drive on D3 is HP3's share of I3 = I1/4, so the
restoring rate falls with I1 (a 1/t decay, not a cycle); after the reverse current the step from
I1 ~0.4 uA is slew-limited the same way (9 mV at the pair moves HP3's current by only ~20 %).
Attempt 1 (scratch, tt, modes and ramp): kick MK1 and dummy MKD w=15 -> w=5 (about 1 uA): start-up
after VDD 27.3 us, restart 29.4 us, ramp start-up 17.6 us at 125 C: no better; kept at w=15.
Next: a fixed floor under I2 and I3 (a matched pair of sinks from IBIAS under HN2/HN3) would keep the
pair's gm and D3's drive at zero current (offset cost ~I0 R_K, 0.5 mV at 0.2 uA), but it needs a bias
line into sense, a port the architecture does not list; open in signoff/pending.

### sense_hp DRC: wide-metal spacing at the d3 line (signoff drc, sense_hp layout)
KLayout m2.3ab (2) and Magic met2.3b (58): 0.245 um between the d3 metal2 line and the 4 um source
and drain buses over the HP1/HP4 rows. Cause: metal2 wider than 3 um needs 0.28 um to its neighbours,
not the 0.14 um of narrow metal2. Fix: d3 line moved 0.1 um left (0.345 um); clean in both decks.

### Resistance extraction of rarray crashed Magic (signoff extract, rarray, parasitics = "rc", scratch)
Tried to read the R_K route resistance from an rc extraction: Magic exited with -11. Cause: Magic's
resistance extraction fails on a cell with no MOS (signoff help drawn says so). Fix: none; rarray stays
at "c", and the route resistances are estimated from the drawn geometry by hand: about 0.8 Ohm in
series with R_K (-0.03 %) against about 10 Ohm of links and the vload stub in R_L (+0.04 %), so the
ratio moves by about +0.01 %.

### The kit's well diodes give false operating points in ngspice (lone-diode decks, tt, ss_cold, ff_hot)
What: with sky130_fd_pr__model__parasitic__diode_pw2dn on n2/n3 the channel's gain moved +3.7 %
(earlier entry), and with pw2dn from n2/n3 to VCASN the transfer transient stopped at 132 ns
(timestep too small). Lone-diode decks (anode through 100 kOhm from 1.4 V, cathode at 2.2 V or
6.75 V, area 48 um2, perim 28 um): pw2dn and ps2dn both settle the anode at 1.835 V with 4.35 uA
flowing out of a reverse-biased junction, the same at every corner and both cathode voltages; a DC
sweep shows exactly zero reverse current; a transient of the same deck stops at 0.1 ns. With the
anode on a source (grounded or not) they behave: 11.5 fF at 3 V reverse, 0.83 uA at 0.6 V forward
(tt, 30 um2), gmin leakage. sky130_fd_pr__diode_pw2nd_11v0 gives the right operating point but
also stops the same transient.
Cause: the models' series resistance rs = 900e-12 is divided by the area factor, which leaves about
2e-11 Ohm across the junction, and the solver loses microamp resolution at the anode node (the
design review of the sense-stage change reproduced it: deleting that line of a copy of the model
gives the right answer). Fix: the p-well junctions of HN2/HN3 are left out as
diodes. Their capacitance is in the extracted sense_core (Magic carries well capacitance); their
leakage is pA. The two well diodes whose anode is VSS (Va's n-well and the deep n-well to substrate)
stay as ps2dn for their leakage, which they model correctly there.

### 01v8 mirror drains at 2.4..5.6 V (railsweep, ramp, overload, modes, ff_hot, schematic)
What: MN2/MN3's drains (n2, n3) reached 2.41 V in the rail sweep, 5.11 V on the rail ramp and
4.62 V in modes (stress figures, signoff sim, ff_hot), over the 1.98 V row.
Cause: VCASN came from a replica of narrow, long devices with body effect, 2.92..3.13 V, 1.1..1.5 V
above what HN1 needs; n2 = VCASN - VGS(HN2), and at nA HN2's VGS falls to ~0.2 V (it conducts from
a 7 V drain). On the ramp the rail couples into n2/n3 through HN2/HN3's drain junctions, and when
IBIAS arrives VCASN rose before the mirror under HN2/HN3 was sinking.
Fix: the replica is HN1's unit over MN1's at about their largest density (VCASN ~0.7 V lower), 0.2 pF
on n2 and n3 and 1 pF on VCASN. Now 1.62..1.98 V in every stress bench at the three corners (signoff
sim, schematic sense_core). Tried on the way: HV units for the whole ratio mirror, which put V(m1)
0.28 V above the output mirror's 01v8 input, so HP1 and HP4 ran at unequal VSD (gain +1.4 % at
ff_hot); and floor sinks of 50 nA under HN1:HN2:HN3 on a new bias line, which held n2/n3 down at
zero current but whose mismatch tilted the gain (next entries); both were dropped.

### Start-up rows after three attempts (modes, schematic)
What: modes_startup 27.0..56.6 us (limit 25) and modes_limit_cycle 28.3..37.7 mV (limit 11) at the
three corners (signoff sim, schematic sense_core, no floor, kick 4:1).
Attempt 1: kick 15:1 -> 5:1 (entry above). Attempt 2: floor sinks of 50 nA under HN1:HN2:HN3 on a
bias line VFL: start-up 27..40 us, peak-to-peak 42..152 mV, out_zero 50..76 mV (signoff sim, three
corners); dropped (it also tilted the gain, next entries). Attempt 3: kick 4:1 (next entry).
Analysis: after a reverse current, and after VDD arrives at zero current, the loop's only drive on
D3 is the pair's share of I1/4 (or the kick, tied to MN1's copy of I1), ~25 nA net on the ~6 pF of
HP1/HP4's gates, ~4 mV/us, and D3 must move ~70 mV for I1 to go from its zero-current value to
0.44 A's. A bias in the pair at zero current buys speed only in proportion to its current, and the
same current either raises the zero-current output one to one (a structural floor) or needs a
cancelling current at the output whose mismatch is a 1/I error. A slew aid that acts only while
Va < RSN by more than a few mV is the remaining way; not built.

### Zero-current relaxation (modes, schematic)
What: the output at zero current decays as 1/t and the kick fires again every ~40 us (peak-to-peak
42..152 mV with the floor sinks, 28..38 mV without). Cause: the 15:1 kick (3 uA) pulls D3 far past
the operating point, and the loop then decays until MNK's copy of I1 falls under the feed and the
kick fires again. Attempt (signoff sim, three corners): kick 4:1 (0.8 uA): out_zero 24..34 mV (met),
peak-to-peak 28..38 mV, ramp start-up 21.7 us at worst (met). Kept.

### Gain spread 3 sigma 2.4 % (transfer, tt, 30 samples, schematic)
What: gain_err_pct sigma 0.766 % with the floor sinks (signoff sim, 30 samples), against 0.47 % for
the 1.4 % row. Cause: the floor sinks' mismatch (MF2 against MF3, 16 um2 units in weak inversion) is
a pair offset that falls as 1/I, so it tilts the endpoint slope; and the output mirror. Attempts
(30 samples at tt unless named): no floor, 0.49 %; floor at 23 nA in 64 um2 units, 0.565 %. Output
mirror alone, slope from 2 to 10 uA, 60 samples (scratch block deck): 0.42 % as it was; NMOS 8:2 in
place of 4:1, 0.42 %; PMOS 2:18, 0.53 %; the PMOS cascodes at 4x area, 0.34 %; at 9x, 0.32 %.
Kept: no floor; cascodes MPCI/MPCO w=32 l=4. Channel gain 3 sigma 1.11 % with the sense_core
schematic (signoff sim, 30 samples), but 1.466 % with the core extracted (signoff run, the same
seeds), so the row stays in signoff/pending. PMOS units at w=24 l=16 read 1.33 % but put four times
the gate area on GP and took settling from 9.3 to 14.9 us; reverted.
### MIM caps DRC: via2 under the cap (signoff drc, scratch cell of the two MIM caps)
Magic capm.8 (12): the bottom plate's via stack to VSS sat under the top plate; via2 must keep
0.1 um from capm. Fix: the plate is brought out beside the caps and tied down there, over the guard
ring in sense_core.

### sense_core LVS: va shorted to d3 (signoff extract, sense_core layout)
The first extraction reported the ports va and d3 shorted. Cause: the clamp's Va tap reached its
metal3 riser by a metal3 jog that crossed the clamp's own D3 riser. Fix: the jog on metal2.

### sense_core DRC: wide metal1 at the source risers (signoff drc, sense_core layout)
KLayout m1.3ab (2) and Magic met1.3b (4): the risers from HP2/HP3's source strips up to the buses were
as wide as the strips (10.5 um), 0.24 um from the gate pads beside them; metal1 wider than 3 um needs
0.28 um. Fix: 2 um risers.

### sense_core DRC: thick-oxide edge across the guard ring (signoff drc, sense_core layout)
Magic licon.1 (6), licon.7 (4), diff/tap.3 (12): the HVI edge above the thin mirror row crossed the
guard ring's sides, so each side was part LV and part MV tap. Fix: the mirror row sits in a window of
the marker, and the whole ring is under it.

### sense_core DRC: cascode columns too far from a substrate tap (signoff drc, sense_core layout)
Magic LU.2 (7): the HN1/HN4 columns above the deep n-well were over 15 um from any p-tap. Fix: a
substrate tap bar at VSS across the cell above them.

### sense_core DRC: implant spacing in the start-up group (signoff drc, sense_core layout)
KLayout npc.2 (1) between MK0's and MK1's facing gate contacts, and hvntm.2 (1) between MK1 and MKD.
Fix: one nitride cut over both contacts (they are one net, VSU); MKD moved out to 0.7 um of HV
n-implant spacing.

### sense_core with other unit sizes: guard ring into the mirror row and the caps (drc, scratch)
With the MIM caps at 12 x 12 um and HN at w=3 the guard ring, sized from the pair row alone, ran
through the thick-oxide window and under the caps (hvi.1, capm.11, capm.8, and the LV/MV tap faults
above). Fix: the ring is sized from the widest of the rows, the caps and the clamp's well; four sets
of changed sizes are clean in both decks.

### Crossings of the specification's ranges (outside CI, extracted core)
Each block's shortest bench, once, at the crossings the ranges allow (`signoff sim` of a scratch copy
of signoff/railsense.toml with these corners added, not committed; the drawn leaves extracted, the
rest on schematics). Every corner's VDD and rail as named; ramp and the phase margins at -40 and
125 C, the worse shown; the 01v8 |Vds| is the worse of ramp and modes. ss_lowrc: ss, low R and C,
1.62 V, -40 C, 4.5 V; ss_hot: ss, high R and C, 1.62 V, 125 C, 4.5 V; ff_highrc: ff, high R and C,
1.98 V, 125 C, 9 V; ff_cold: ff, low R and C, 1.98 V, -40 C, 9 V; ff_hot_lowvdd: ff, 1.62 V, 125 C,
4.5 V; sf and fs: 1.8 V, 6.75 V.

| crossing | worst error % FS | gain % | nonlin % FS | sense_dc gain % | R_L/R_K % | buffer PM deg | loop PM deg | ramp start-up us | 01v8 Vds V |
|---|---|---|---|---|---|---|---|---|---|
| ss_lowrc | 0.425 | -0.609 | 0.0782 | 0.0255 | -0.00186 | 65 | 72.5 | 20.1 | 1.64 |
| ss_hot | 0.137 | -0.0872 | 0.0127 | 0.000378 | -0.0027 | 73.2 | 71.7 | 21.5 | 1.81 |
| ff_highrc | 0.0916 | -0.133 | 0.0571 | 0.0283 | -0.00272 | 74 | 70.2 | 20.6 | 1.98 |
| ff_cold | 0.127 | 0.0205 | 0.0112 | 0.0792 | -0.00188 | 65.8 | 71.4 | 19 | 1.98 |
| ff_hot_lowvdd | 0.244 | -0.17 | 0.0268 | 0.0151 | -0.00239 | 69.5 | 72.1 | 19.8 | 1.73 |
| sf_cold | 0.248 | -0.11 | 0.0897 | 0.0269 | -0.00219 | 70.1 | 72.1 | 19.8 | 1.97 |
| sf_hot | 0.0645 | 0.0563 | 0.012 | 0.0185 | -0.00238 | 70.1 | 72.1 | 19.8 | 1.97 |
| fs_cold | 0.201 | -0.217 | 0.0252 | 0.0135 | -0.00219 | 69.4 | 71.8 | 20.7 | 1.8 |
| fs_hot | 0.333 | -0.363 | 0.0785 | 0.00755 | -0.00238 | 69.4 | 71.8 | 20.7 | 1.83 |

Every locked row these benches feed is met at every crossing. The modes bench's start-up reads
26.2..56.2 us and its peak-to-peak 24..45 mV there, the same misses as at the three corners
(signoff/pending). The 01v8 column of this run used the benches' 100 ns largest step; the run with
10 ns steps below found three misses at VDD 1.98 V and -40 C and at sf, which were mended.

### Mirror drawn 1:8 as the model's planted fault left the channel dead to every bench (model bench, tt, signoff sim)
Cause: one output unit fewer is -11 % of gain, 61 mV off at 1.1 A, outside the 5 % FS live window
that every bench checks first, so the model bench printed no figure and signoff would count no
catch. Fix: the planted slip is the PMOS input unit drawn w=13 in place of 12 (about -8 % of
gain, 42 mV at 1.1 A). The fitted gain reads -6.3..-7.0 % and model_own_gain catches it (signoff
run, faults).

### Model's down step slower than the channel's (model records, tt)
The model settles from 2.2 to 0.44 A in 21.1 us at tt (project limit 20 us), against 19.4 us for
the channel at its worst corner (step, ss_cold, 125 C, extracted core). Cause: the loop pole is a
power law in the shunt voltage fitted on 10 % steps, and the channel's large down step is faster
at its tail than the small-step pole at 0.44 A suggests. Not mended: the model's rows judge gain
only, and the records say so.

### R_L's foot returned to VSS through li1 and a tap (rarray layout, read from the drawn geometry)
R_L's last unit, XRL10, was strapped to the right dummy and the right side of the substrate ring,
whose metal1 reached the vss pin on the left only through the li1 and p-tap of the top and bottom
sides. By a hand estimate from the kit's sheet values that is about 0.8 kOhm in series with R_L's
25 kOhm, +3 % of gain on silicon, and no run could see it because the extraction is capacitance only.
Cause: the ring was drawn with metal1 on its left and right sides only, so that the pins could cross
its lower side on metal1. Fix: R_L's foot comes out on metal as its own pin, vlo, which the level above
joins to VSS at one point (rarray_wiring in the channel's netlist); every ring has metal1 on all four
sides and the pins cross on metal2. `make layout` now prints the resistance of every current path
inside each leaf, solved on a 50 nm grid of the drawn tap, li1 and metal with the kit's sheet and
contact values, beside its resistance on metal alone. The foot is 1.10 Ohm on metal (0.0044 % of R_L),
and no path in rarray, sense_core or sense_hp needs li1 or a tap. The rows foot_ohm and
rarray_off_metal in signoff/rarray.toml hold it, and the planted fault foot_on_li1 (the stub drawn on
li1, 72.9 Ohm) is caught there, while the channel's rows cannot see it (a listed miss).

### The clamp's Va riser ran over one unit of the offset pair (sense_core layout)
The metal3 riser from the clamp's ring to the va bus ran over the right 0.6 um of XHP2b's channel for
its whole 20 um, about 5.7 % of that unit's gate, and over no other unit of the pair. Fix: the riser
jogs on metal2 past the pair's n-well, rises there and returns along the va bus's level, outside the
well. The guard ring moved 1.6 um to the right for the track. The source risers of HP2 and HP3 now cross
the ring's new metal1 top side on metal2 and return to metal1 above it.

### Diffusion and poly fill blocks broke Magic's extraction (signoff drc and lvs, sense and rarray)
The kit's waffle-drop layers were drawn over the offset pair, the mirror row, the cascode pair, HP1/HP4
and the array. Magic's sky130 tech reads the diffusion block (22/24) and the poly block (33/24) as
obstructions that replace the shapes under them: sense_core and sense_hp lost their devices in LVS, and
rarray its resistors. Drawing each block only in its layers' empty space, 0.5 um clear of every shape,
still cost sense_core its well ties (nwell.4, LU.2.1, LU.3) and rarray its resistors. The metal blocks
(met1..met4) gave met1.2 and met4.2 spacing errors where an edge came within 0.14 um of a wire, and are
clean when drawn in their layer's empty space with the same clearance, which is where a fill generator
would place fill. Fix: the metal blocks are drawn that way; the diffusion and poly blocks are left out
and stand in signoff/pending with the reason.

### A stress wave with no rows failed behind a numpy warning (stress_figures, known-answer tests)
np.loadtxt only warns on a file with no data, so a numpy warning and a source line came before an
unhelpful "(0, 1) values for 0 names" reason. Fix: read_wave checks for a header and for data rows
before loadtxt and fails with one line; the cases wave_empty and wave_header_only cover it.

### The model's line and offset terms were not judged (model bench, every corner, model)
The comparison ran at one rail and three currents, so a model whose line term had the wrong sign still
passed every row. Fix: the comparison steps the rail 4.5 -> 9 V at 1.1 A beside the channel, with the
rows model_out and model_line (+-1 mV each). A copy of the tt card with its line term negated reads
line_err_mv = -2.29 mV, outside the row.

### The model records' nonlinearity could not fail (model records, every corner, model)
The model was a straight line, so its nonlinearity was only the clamp's rounding (0.0001 % FS).
Fix: each block is fitted as a parabola and the three are composed into a bow term about 1.1 A, held
by the row model_bow. The records' nonlinearity reads 0.0155, 0.0603 and 0.0402 % FS against the
channel's 0.0154, 0.0625 and 0.0328 % FS at tt, ss_cold and ff_hot (model bench, same run).

### The model's pytest took 1.4 million points (compiled model in ngspice, 100 MHz poles)
The transient ran with a 5 ns step and no cap around the model's fast internal lags. Fix: a 10 ns
step with a 10 ns cap, about 11 thousand points.

### A log check for "rror" failed every run of the mirror deck (model tests)
The substring matches "mirror". Fix: the bench's error-line pattern, in model/records.py too.

### 01v8 |Vds| over 1.98 V at VDD 1.98 V and -40 C (overload and ramp, crossings, extracted core)
A second crossing run (`signoff sim` of a scratch configuration with 16 corners: the project's three
and 13 crossings of process, R and C, VDD, temperature and rail; overload and ramp with a 10 ns
largest step; not committed) read MN6 at 1.9845 V in the overload recovery and 1.9844 V on the ramp
at ss, high R and C, 1.98 V, -40 C; tt, fs and sf at 1.98 V and -40 C missed by 3..4 mV too. OUT sat
at VDD with X at VSS, and at recovery the first stage's tail current flowed through Cc into OUT while
MN6 was still off, lifting OUT up to 4.5 mV above VDD. Fix: MPC (pfet_01v8 w=8 l=1 from OUT to X, gate
on VBP) feeds X once OUT is within about 0.1 V of VDD, so MN6 stays on and OUT stays at least 36 mV
under VDD. The same corners now read 1.943 V (overload) and 1.977 V (ramp, MP6 at VDD less OUT), and
buffer_pm is 64.97 deg at its worst crossing (was 65.00). The case is kept as the rows
lv_vds_overload_vddmax_cold and lv_vds_ramp_vddmax_cold (VDD 1.98 V and -40 C at each corner).

### The start-up feed MPSU over 1.98 V (ramp, crossing ss, 1.98 V, -40 C, extracted core)
MPSU read 1.9812 V. When m1 falls, MNK's channel charge pulls VSU about 1 mV below VSS. Fix: MPSU as
two w=2 l=4.5 devices in series; the lower one now reads at most 1.94 V (same crossing run).

### The output mirror's X1 floated to 2.0 V in the rail ramp (ramp, crossing sf, 1.98 V, -40 C, extracted core)
MNO read 2.00 V with a 5 ns step, and X1 rose above VDD at ff and ss at 1.62 V; the ramp bench's
100 ns largest step hid it. MNO and MNC are both off while IIN rises, and VCASN_LV's rise lifts the
floating X1. Fix: a 53 fF MIM from X1 to VSS keeps X1 under 0.96 V at every crossing, and the ramp
and overload benches now take a 10 ns largest step. The process corner cannot be set by a row, so
this case stays in this record (crossing run above).

### Gain spread and offset moved with the draw, not the design (transfer, tt, 30 samples, extracted core)
After the buffer's clamp, the split start-up feed and the output mirror's hold capacitor were added,
the gain spread read 1.139 % at 3 sigma (was 1.466 %, over the project's 1.4 %) and the offset
2.50 mV (was 2.75 mV), with the same seeds (signoff run). The mismatch draws follow the netlist's
device order, so every device after the new ones drew new values. No change aimed at the spread,
and a 30-sample sigma is uncertain by about 13 % at one sigma, so the row is met on this draw with
little margin; its pending entry was removed because signoff holds a met row from then on.

### R_L shorted to VSS in the drawn floor plan (core.gds, connectivity read; signoff extract, core)
The via1 stacks that took vload and vlo up to metal2 started 0.4 um inside the array's edge, over the
metal1 that the array's substrate ring gained on every side. vload, vlo and vss were one metal1 net and
R_L was bypassed by about 11..13 Ohm, so silicon would read about 0.6 mV at 2.2 A. Every run passed,
because signoff extracted the three leaves alone and the routes between them were typed into the
netlists one level up: nothing read core.gds. Fix: R_L's ends cross the ring on metal2 and their stacks
sit 0.2 um clear of the ring's metal1; the floor plan is a cell of its own (signoff/core.toml) with DRC,
LVS and core_gain, and the channel simulates its extraction. The slip is kept as the planted fault
rl_stacks_over_ring, which LVS in the core's run and function_tt in the channel's run catch.

### The first mend shorted vlo to Va (signoff extract, core)
Moving the stacks 0.5 um above the ring put their 1 um of metal2 over the Va force line, which runs on
metal2 1.1 um above the array's edge, and LVS read the ports vlo and vaw as shorted. Fix: stacks 0.6 um
tall, 0.2 um above the ring's metal1 and 0.33 um below the force line.

### Resistance extraction of the core crashed Magic (signoff extract, core, parasitics = "rc")
Magic's extresist ended in a segmentation fault (exit -11) on core, as it had on rarray alone, while it
ran on sense_core and sense_hp alone. The same crash came with the array's metal1 resistor marker and
the fill-blocking layers removed from the flattened GDS (scratch Magic runs with signoff's script), so it
is the poly resistor array itself. Fix: the core is extracted with capacitance only, and every route
between the leaves that carries current (RSP to R_K, the Kelvin pair, the Va force line, R_L's ends,
IOUT) is drawn as the kit's metal resistor (marker layers 69/13 and 70/13 over each straight run, bare
metal at the corners), so the extraction holds each route's drawn resistance and LVS compares its
length with ip/core.spice within 1 %. The paths inside the leaves stay out of the extraction; their gain
effect is a row in the leaves' runs (paths_gain). A `tool:` row in signoff/pending keeps the item open.

### The floor plan failed DRC once it was checked (signoff drc, core)
The Va force line ran 2 um into sense_hp on metal2 to its via2 stack, beside sense_hp's metal2 buses
(44 met2.2 spacing errors), and the IOUT and bias lines widened to 1 um 0.5 um inside sense_core, next to
the MIM caps' metal3 plates (6 met3.3d errors). Fix: the force line lands on metal3 1 um outside
sense_hp, and the lines leave sense_core at its edge at their own width.

### The vcasn line ran over one mirror unit and the iout line along another's edge (sense_core layout)
The metal3 line that takes vcasn from the deep n-well's ring down to the lower edge ran over the whole
16 um of XMN1b's channel, 9.6 um2 or 15 % of that unit's gate, and the iout line lay 0.03 um over MN3's
edge for its whole length (0.56 um2 with the n3 stack, against 0.08 um2 on MN2). MN1, MN2 and MN3 had
3.75, 0.13 and 0.88 % of their gates under metal, and no check measured metal over a matched device.
Fix: vcasn jogs on metal3 just above the mirror row, runs down beyond the row's left end and back
along the guard ring to its pin; iout comes down midway between MN2 and MN3, 0.47 um from each
channel, and jogs to its pin under the row. Every pin keeps its place. `make layout` now prints the
metal over each unit of the offset pair, the mirror, HP1/HP4 and R_K/R_L other than the unit's own
strips, heads and gate contact (layout/cover.py), and the rows offset_pair_cover, mirror_cover,
hp_cover and rarray_cover hold each set's largest difference to 1 %: 0.18, 0.13, 0.63 and 0.15 %
(0.18, 3.62, 0.63 and 0.15 % before). The clamp's old Va riser over XHP2b is kept as the planted
fault clamp_riser_over_hp2, which offset_pair_cover catches at 2.68 %.

### The ADC's sample read 29.6 mV high at 2.2 A (adc_kick, tt, extracted core)
A 2 pF sampling capacitor switched onto OUT from 0 V through 200 Ohm for 500 ns read +1.2, +6.2 and
+29.6 mV off at 0.44, 1.1 and 2.2 A, and from 1.8 V +0.5, +0.6 and -0.4 mV. Cause: the buffer's
closed-loop pole was 0.9 MHz, and its class-A output sourced only MP6's 25 uA into the recharge.
Fix: an 8 uA tail, a 0.68 pF Miller cap and MP6 at about 60 uA, which put the closed-loop pole at
2.7..5.9 MHz (buffer_ac, schematic). The sample is now within 0.044 mV at every corner, current
and start (signoff run).

### The faster buffer's first cut overshot the ADC's kick and left a slow tail (scratch runs, buffer alone, tt, schematic)
With the tail at 8 uA and Cc at 0.6 pF, the sample read +239 mV 100 ns into the window and -7 mV at
its end. The first stage winds the Miller node down while OUT is low, and it must be pulled back
up after OUT has passed its target, so MP6 overshoots; the -7 mV was a tail of several
microseconds from the divider (1.26 MOhm a side), whose C_F no longer matched FB's capacitance.
Fix: MP6 at 60 uA shortens the wind-up (+100 mV at 100 ns), and a divider of 50 kOhm a side
settles its C_F mismatch in tens of ns (-0.006 mV at 500 ns).

### The first faster buffer lost its input range at ff_hot (signoff run, extracted core)
To cut VDD ripple, the first cut moved the pair's n-well from VDD to its source and took lvt NMOS
for the mirror and MN6 to win back headroom. At ff_hot the pair still left saturation near
INP = 0.11 V (OUT 0.2284 V for 0.2200 V), and the open-loop gain fell to 61..64 dB. model_gain read
-0.92 % against 0.5 %, model_bow 0.142 % FS against 0.05 %, the output at zero current 60.4 mV
against 50 mV, and gain_spread failed. Cause: with the body at the source the pair lost about 0.2 V
of VSG, which the lvt mirror did not give back. Fix: the pair's n-well is at VDD again, and the
ripple it couples into both gates is made common mode by giving FB the source impedance of INP
(R_F || R_G = 25 kOhm = R_L). The rows above are met again (signoff run).

### VDD ripple reached OUT through the buffer pair's n-well (psrr_ac, tt, extracted core)
100 mV p-p on VDD gave 12 mV p-p at OUT at 100 kHz and 42 mV p-p at 1 MHz. An AC run with each of
the buffer's VDD terminals driven alone showed the pair's n-well as the path: VDD reaches both gates
through the gate-to-well capacitance, and FB's divider (630 kOhm) held its share far less than
INP's 25 kOhm source. Fix: the divider's impedance matched to R_L, as above. In a scratch AC run of
the buffer alone its share is now 0.00016 V/V at 100 kHz and 0.0064 V/V at 1 MHz (tt). The old divider is kept as the planted fault
buffer_divider_old_units, which ripple_vdd_100k catches at 12.3 mV p-p.

### OUT went 4.5 mV below VSS at power-up (modes, ff_hot, extracted core)
With MP6 at W = 200 um, lv_vds_modes read 1.9845 V against 1.98 V. Cause: until IBIAS arrives MN6
is off and OUT floats on the divider; VBP's fall as IBIAS arrives coupled into OUT through MP6's
gate overlap. A 2 pF cap from VBP to VDD slowed the fall and gave 1.9819 V, 6 pF gave 1.9807 V, and
both raised the peak-to-peak output at zero current from 41.5 to 52 and 76 mV, so they were
taken out. Fix: two diode-connected PMOS in series from VDD to OUT keep it up while the bias is
absent; lv_vds_modes is 1.9771 V (signoff run), and each keeper device sees about half of VDD.

### Shielding D3 from the drain buses moved the rail's coupling, not removed it (AC, extracted core)
The dp1 and dp4 metal2 buses cross the HP1/HP4 gates with 60 fF to D3, and the loop turns a current
into D3 into output ripple. A metal1 shield at Va over all the gates cut that to 20 fF but raised
dp4-to-Va to 137 fF, where the rail's ripple reaches I4 directly: 100 kHz improved (0.064 to
0.046 V/V, tt, 0.44 A) and 1 MHz got worse (0.019 to 0.033 V/V). The first shield was also one
wide plate, which made the va strips wide metal and failed met1.3b beside the gate buses. Fix: the
shield lies under the dp1 bus only, as two fingers under 3 um: d3-to-dp1 is 12 fF (28 before), and
the AC figure is 0.056 V/V at 100 kHz and 0.019 at 1 MHz (tt, 0.44 A, with a one-plate shield under
the dp1 bus, whose coupling the two fingers match within 0.4 fF). sense and core pass DRC
and LVS (sense run, core run).

### Rail ripple at OUT, 13.7 mV p-p at 100 kHz (ripple, ff_hot, 2.2 A, extracted core)
Attempts, each an AC run of the extracted core at ff_hot and 2.2 A (0.151 V/V at 100 kHz before):
1. The dp1 shield above: 0.138 V/V.
2. HN2 and HN3 at L = 2 and 4 um, against impact ionisation at their 6 V drains: no change.
3. The Va well's stand-in diode without its capacitance, and the bias block fed from a quiet rail:
   no change (0.119 against 0.116 V/V with the extraction's capacitances removed).
Cause, from further runs: every extracted and junction capacitance removed still left 0.116 V/V,
while the Va-RSN error was small, so the ripple rides on I4. HN1 and HN4 run in triode (47 mV), so
HP1 and HP4 take the whole rail drop (8 V at ff_hot); the ripple modulates their drain current
through their output conductance and drain-to-well capacitance, and the loop corrects I1 and I4
together only within its bandwidth. With their drains held 1 V below Va by ideal cascodes the
figure fell to 0.018 V/V. Real pfet_g5v0d10v5 cascodes under HP1 and HP4, in their well at Va with
their gates on a replica of HP1 and the cascode from RSP (scratch AC runs, not in the design), gave
0.094 V/V at w = 21, l = 2 and 0.13..0.30 V/V at l = 1, 4, 8 and 10, against 0.138 without them,
while tt and ss_cold improved 2 to 5 times (tt, 2.2 A: 0.061 to 0.020). At ff_hot the cascode takes
7 V in its turn, and its own impact-ionisation current, which grows steeply with that voltage,
carries the ripple. Splitting the drop over two devices is the next step, a change to the
architecture that needs its review. The row stays pending with 5.4..13.7 mV (signoff run).
The architecture's hand estimate, 2 R_L C_Va dV/dt, is not the path here: 50 fF more on Va moved
the figure by under 1 %.

### VDD ripple at OUT, 13.6 mV p-p at 1 MHz (ripple, ss_cold, 2.2 A, extracted core)
Attempts:
1. X1's hold cap to VDD, the cascodes and MNC in two fingers, 75 fF on P2 (AC probe, VLOAD per volt
   at ss_cold, 2.2 A, 1 MHz: 0.132 to 0.088).
2. VCASP held to VDD by 1.8 pF (0.088 to 0.077; at tt 2.2 A 0.032 to 0.017).
3. The PMOS units at W/L 6 for room at ss_cold: it moved the ff_hot output at 0.44 A by +1.8 %,
   because MPCI then had only 0.07 V, and was not kept.
Cause: at ss, -40 C and 1.62 V the cascode MNC has 5..62 mV across it at the top currents, MPCN
has 0.03..0.09 V, so VCASN_LV and X1 follow VDD, and MNO's output conductance carries the ripple
nine times into VLOAD. The row stays pending with 2.9..13.6 mV (signoff run); tt and ff_hot meet it.

### The buffer's open-loop gain is 70 dB against its 80 dB budget (buffer_ac, ff_hot, 125 C, schematic)
Attempts on the first faster buffer (61..64 dB): MN6 at L = 2 (+1.3 dB, phase margin 59 deg), the
mirror at L = 3 (+3.3 dB, 58 deg), MP6 at L = 3 (no change). The final buffer, with its pair's well
back at VDD, reaches 70.2..75.0 dB. Cause: the short mirror and MN6 that keep the mirror pole near
15 MHz and the closed-loop pole near 3 MHz. The cost is 0.05..0.06 % of gain; the row stays pending.
