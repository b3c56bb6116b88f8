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
