Design review
=============

The plan was reviewed twice before design work, by reviewers who had no part in it and read only the
requirements and the plan, and the changes to the sense stage made while closing corners were
reviewed once more the same way (the requirements, the plan and the netlists). This page keeps each
finding with its failing case, its severity, the fix or the reason for none, the run or test that
covers it, and its status now.

Figures named "signoff run" come from one ``signoff run signoff/railsense.toml`` over tt, ss_cold
and ff_hot, with the drawn core extracted (the three leaves as one cell since the fourth review,
below; the leaves alone before it) and the output mirror, bias and buffer on their schematics;
"core run", "sense run" and "rarray run" are the same for ``signoff/core.toml``,
``signoff/sense.toml`` and ``signoff/rarray.toml``. Figures of earlier reviews are those of their
time.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Run and status
   * - DR1
     - The self-biased loop is off after every rail ramp; a constant start-up sink is either too
       slow or too large for the accuracy.
     - Fails start-up
     - A kick into D3 switched off by a copy of I1; now 4:1 (0.8 uA), which stopped the
       zero-current overshoot from firing again.
     - Ramp start-up 12.1..21.5 us against 25 us at every corner and both temperatures (signoff
       run). Start-up with VDD after the rail and the restart after reverse current miss their
       project rows (signoff/pending). The kick's residual on D3 was last measured with the 15:1
       kick (0.16 nA at ff_hot); the 4:1 kick is a quarter of its size and was not re-measured.
   * - DR2
     - VCASN cannot come from 1.62 V at ss, -40 C.
     - Fails gain
     - VCASN from a replica fed from RSP.
     - Closed: gain -0.47 % and nonlinearity 0.063 % FS at ss_cold (signoff run).
   * - DR3
     - Too little VCASN margin at full scale; HP1/HP4 at unequal VSD.
     - Fails nonlinearity
     - Replica of HN1's and MN1's units; the output mirror's input is MN1's twin.
     - Closed: nonlinearity 0.015..0.063 % FS (signoff run). HN1 keeps 0.33..0.53 V of VGS - Vth in
       triode at 2.2 A over six corner crossings (review of the change, below).
   * - DR4
     - Overload puts the rail across HP1/HP4's gates.
     - Fails stress
     - Va-D3 clamp.
     - Closed: 2.79 V and 8.05 V at 4.4 and 10 A, recovery 10.9 us (overload, signoff run).
   * - DR5
     - The output mirror exceeds its current budget.
     - Eats budget
     - NMOS 4:1 then PMOS 1:9.
     - Closed: power 0.200 mW at tt; VDD 57.0 uA at 2.2 A (power bench, signoff run).
   * - DR6
     - The buffer's pair can leave saturation at its lowest input.
     - Fails function
     - Input range as a buffer budget, pair well at VDD.
     - Closed: function met at every corner and at nine crossings (signoff run; crossings in Design
       failures).
   * - DR7
     - Right-half-plane zero of the loop at low current.
     - Fails stability
     - C_D3 >= 4 C_G; crossover below the zero.
     - Closed: loop phase margin 71.4 deg worst, 73.5..75.0 deg at 0.44 A (loop_ac, signoff run,
       loop broken at D3 between the drawn sense_core and sense_hp).
   * - DR8
     - Time figures could pass on a dead channel.
     - Fails every time row
     - Live checks; timing against the end-of-run value with outside validity checks.
     - Closed for the benches. Planted faults that keep the channel live are caught
       (buffer_rf_short_unit, mirror_mno_wide); hp3_source_on_va stops the channel and is a listed
       miss in the channel's configuration, caught by LVS in the sense stage's.

Cases held from the second review of the plan
---------------------------------------------

1. A live window of 5 % of full scale would reject live mismatch samples of a design that meets the
   offset row. The transfer figure script applies 5 % only to a nominal run and 25 % to a mismatch
   sample (tests/cases/transfer, mismatch_large_offset and mismatch_dead). All 30 samples print
   figures: offset 2.75 mV at 3 sigma (signoff run).
2. Settling and start-up are timed to the output's own value at the end of the run, the ideal values
   only for the validity checks the rows name (tests/cases/timing).

Review of the drawn core
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Run and status
   * - DR9
     - With VDD last, the rail lifts the HN2/HN3 p-wells onto the 01v8 mirror drains.
     - Fails rating
     - Deep n-well tied to VCASN; 1.98 V rows on every stress bench.
     - Closed: largest 01v8 |Vds| 1.975..1.979 V, |Vgs| 1.45 V over railsweep, ramp, overload and
       modes (signoff run). The p-well diodes are not in the netlist (R1 below); their capacitance
       is in the extracted sense_core.
   * - DR10
     - One R_K unit sets the gain spread.
     - Eats budget
     - R_K of four units interdigitated among the R_L units.
     - Closed for the array: ratio sigma 0.153 % of 30 samples, ratio error -0.002 % (rarray run,
       extracted). The channel's gain spread misses its project row (signoff/pending).
   * - DR11
     - The Kelvin routes lie outside every extracted run.
     - Fails gain
     - Kelvin va and vaf pins; routes as kit metal resistors of the drawn length in the level above.
     - Closed: route table printed by layout/core.py and carried in sense_wiring; sense_gain
       0.002..0.072 % on the extracted stage (sense run).
   * - DR12
     - sense_hp has no substrate port; its well diode sits in the wrong leaf.
     - Fails LVS
     - vss port and tap ring; the well diode in the level above.
     - Closed: LVS matches, 8 devices and 5 ports (sense run).
   * - DR13
     - HN1 in common centroid with HN2 matches nothing.
     - Cosmetic
     - HN2/HN3 the matched pair in the deep n-well; HN1's units about it outside.
     - Closed: LVS of sense_core, 32 devices and 10 ports; offset 2.75 mV at 3 sigma (signoff run).

Review of the sense-stage change
--------------------------------

The change put the VCASN replica at HN1's and MN1's units, floor sinks of 50 nA under HN1:HN2:HN3
on a new bias line, the p-well junctions of HN2/HN3 as kit diodes in the level above, and the
Kelvin array. The reviewer's scratch runs used copies of the netlists.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Run and status
   * - R1
     - The kit's pw2dn diodes on n2/n3 corrupt the solution: OUT 0.419 V for 0.55 V at 1.1 A (.dc,
       tt); a reverse-biased diode through 100 kOhm reports 4.1 uA in the resistor.
     - Fails function
     - The p-well diodes are left out; the two well diodes whose anode is VSS stay.
     - Closed: lone-diode decks and the cause in Design failures; function met (signoff run).
   * - R2
     - The floor sinks' mismatch is a 1/I pair offset: 6.9 nA (3 sigma) moves the gain 1.1..1.5 %.
     - Eats budget
     - Floor dropped, and the bias line with it.
     - Closed for the floor. Gain spread 1.47 % at 3 sigma against the project's 1.4 % (signoff
       run), listed in signoff/pending.
   * - R3
     - n2/n3 reach 2.2..2.5 V on the rail ramp and 2.8..3.3 V when VDD or IBIAS arrive after the
       rail.
     - Fails rating
     - 0.2 pF on n2 and n3, 1 pF on VCASN.
     - Closed: the 1.98 V rows met on ramp and modes at every corner (signoff run).
   * - R4
     - With the floor the loop cannot balance below ~1 mV at the shunt; recovery to 0.44 A takes
       20..36 us.
     - Fails start-up
     - Floor dropped; a slew aid that acts while Va is below RSN is the remaining way, not built.
     - Open: modes_startup and modes_limit_cycle in signoff/pending with three attempts.
   * - R5
     - At ss, 125 C, 9 V, VCASN reads 2.47 V and n2 at zero current 1.94 V, 40 mV under the rating.
     - Eats margin
     - Replica's 01v8 half at w=0.42 l=7 in place of l=10, which lowers VCASN; HN1 has the room.
     - Closed: 1.98 V rows met at the three corners (signoff run); at ss, high R and C, 1.62 V,
       125 C the largest 01v8 |Vds| in modes is 1.81 V (crossings run in Design failures).

Review of R_L's own foot
------------------------

The array gained a port, vlo, R_L's own foot on metal, and the levels above gained the array's and
the Kelvin lines' internal path resistances (RRKI, RLDI, RLOI, RVASI, RRSNI). A reviewer who read only
the requirements, the plan and the netlists tried to break the change, with scratch ngspice runs at
tt, ss_cold, ff_hot and two crossings. With the new resistors against the same resistors at zero the
gain moved +0.005..+0.008 % and the offset not at all; the old foot of 0.8 kOhm read +1.8..+4.6 % of
gain, outside the +-2 % row at the hot corners.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Run and status
   * - V1
     - The buffer has no port for R_G's own foot, so R_G returns with MN3, MN4 and MN6 (27..31 uA).
       Once the buffer is drawn, a shared return of 20 Ohm moves OUT by 0.6 mV, and one through li1
       (0.8 kOhm) by 25 mV, which no row would see.
     - None while the buffer is a schematic
     - When the buffer is drawn, R_G's foot gets its own port, routed to the end of vlo's route, and
       the buffer's own VSS route is carried like the others.
     - Open until the buffer is drawn; in the datasheet's blocks section.
   * - V2
     - The path resistances counted no vias: one via1 and one via2 cut in series with R_K would add
       7.9 Ohm, -0.32 % of gain.
     - Eats budget if the cuts were few
     - The leaf paths were already solved with every cut (mcon, via1..via3); the floor plan's route
       table now adds each route's via stacks, which the netlists carry as added length (RVAS +1.14,
       RLD and RLO +0.25, RVAF +0.24 Ohm).
     - Closed at the time by rows that have since gone with the typed resistors (DR28). The leaf
       paths and the core's route table with its via stacks are printed by ``make paths`` and
       ``make layout``; the stacks are no longer in a channel run (DR28).
   * - V3
     - The Kelvin lines are not drawn alike: the va line's runs are 1.9 Ohm above the rsn line's
       (its via2 stack at the array, its longer riser inside sense_core), -0.004..-0.009 % of gain.
     - None measurable
     - No fix; the difference is stated beside the routes.
     - Closed by analysis. Since DR28 the drawn routes are in the channel's runs and the runs inside
       the leaves are in sense_core_paths_gain (-0.0036 %, sense run).

Review of the landed floor plan, the supplies and the ADC
---------------------------------------------------------

A reviewer read the layout script, the path solver, the netlists and the signoff configurations, and
read the drawn GDS with KLayout for connectivity and metal cover; a second reviewer read the plan's
new sections (the floor plan as one cell, supply rejection, the ADC's sampling kick) with the tool's
help. The supply and ADC figures came from held-out transient runs of the extracted core at tt,
ss_cold and ff_hot. DR22, DR23, DR25, DR26 and DR27 belong to later steps and stay open here.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Run and status
   * - DR19
     - R_L's via1 stacks sat over the array ring's metal1: vload, vlo and vss one net, R_L bypassed
       by 11..13 Ohm, about 0.6 mV at OUT at 2.2 A, while every run passed on the leaves alone.
     - Fails function
     - R_L's ends cross the ring on metal2, their stacks 0.2 um clear of its metal1; the floor plan
       is the cell ``core`` with its own DRC, LVS and core_gain, and the channel simulates its
       extraction.
     - Closed: core run SIGNOFF PASS, core_gain -0.033 % at tt and -0.443 % at ss_cold; function met
       at every corner on the core extracted as one cell (signoff run). The slip is the planted fault
       rl_stacks_over_ring, caught by LVS in the core run; in the channel it kills the output, so the
       live check prints no figure and it stands as a listed miss.
   * - DR20
     - The vcasn riser ran over 15 % of one MN1 unit; the clamp riser once did the same to HP2.
     - Eats offset budget
     - layout/cover.py prints the metal over each matched unit's gate or body; rows hold the
       largest difference within a set to 1 %. The vcasn riser runs outside the mirror row and the
       iout line midway between MN2 and MN3.
     - Closed: HP2/HP3 0.18 %, MN1:MN2:MN3 0.13 % (was 3.6 %), HP1/HP4 0.63 % (sense run), R_K/R_L
       0.15 % (rarray run). The planted clamp riser over XHP2b reads 2.68 % and is caught. The floor
       plan's own routes cover no gate or resistor body of its leaves (core_cover 0 um2, core run),
       and a planted IOUT line started over the mirror row (3.3 um2) is caught.
   * - DR21
     - The va sense finger (1.28 Ohm at I2) was in no carried path, and a comment weighed an Ohm
       on a Kelvin line as 9 Ohm on R_K.
     - None measurable
     - The finger counts with the Va sense line in the leaves' gain figure; the comment says a
       ninth.
     - Closed: rarray_paths_gain -0.0021 % with the finger's -0.0057 % in it (rarray run).
   * - DR22
     - 100 mV of VDD ripple at 1 MHz gives 31..42 mV p-p at OUT; chopped mode would alias ripple at
       its sampling rate to DC.
     - Fails the supply rows
     - Supply rejection rows in both modes; buffer and output mirror designed for them.
     - Open in part. Continuous mode has the rows (ripple, with psrr_ac for the curves). On VDD,
       100 kHz is met at every corner (4.88 mV p-p worst, ss_cold) and 1 MHz at tt and ff_hot
       (2.88 and 3.30 mV); at ss_cold 1 MHz reads 13.6 mV and stands pending with three attempts
       (signoff run). The buffer's share fell from about 30 mV to under 1 mV at 1 MHz (DR29). The
       chopped mode's rows wait for that mode.
   * - DR23
     - A sampling ADC (2 pF from 0 V for 500 ns) reads +27..33 mV at 2.2 A.
     - Fails the sampled error
     - Rows on the sampled error with a 500 ns window, from 0 V and from 1.8 V.
     - Closed: the sample is within 0.044 mV at 0.44, 1.1 and 2.2 A from either start at every
       corner (kick_up, kick_down, signoff run); the window for 1 LSB is 0.15..0.32 us and is in
       the datasheet.
   * - DR24
     - With ``core`` listed, loop_ac and the model's block runs would lose their extracted parts.
     - Blinds two rows
     - The layout script writes ``core_open`` (no D3 link, pins d3 and d3h) for loop_ac; the model's
       block runs instantiate ``core``.
     - Closed: both benches' cell files read "core_open, extracted by Magic" and "core, extracted by
       Magic"; loop_pm 71.3 deg and model_gain -0.098 % worst (signoff run). core_open passes DRC
       and LVS in the core run.
   * - DR25
     - The chopped aliasing row at fch sits on the notch's null.
     - Passes by construction
     - The row at 2 fch and at the clock, as a make target.
     - Open: chopped mode is not built.
   * - DR26
     - The rail's ripple is 2 R_L C_Va dV/dt, and VDD reaches VLOAD through the mirror's cascode
       drains; the held-out runs were at 1.1 A only.
     - Fails the supply rows
     - Rows at 0.44 and 2.2 A; Va's capacitance capped and the well stand-in matched to the drawn
       well; the mirror mended at its source.
     - Open in part. The rows run at 0.44 and 2.2 A (ripple) with curves at three loads (psrr_ac).
       The mirror's coupling was mended at its source (X1's cap to VDD, cascodes in two fingers, a
       cap on P2, VCASP held to VDD), with no pole at VLOAD. The rail estimate did not hold: 50 fF
       more on Va moves the rail figure by under 1 %, and the stand-in diode adds 0.16..0.22 pF
       (31..43 % of the extracted well's 0.51 pF, not twice it), which moves it by 3 %. The rail's
       path is HP1/HP4's drain modulation (DR30), and ripple_rail_100k (13.7 mV), ripple_rail_1m
       (5.96 mV) and shift_rail_1m (0.106 mV) stand pending.
   * - DR27
     - A reservoir cannot answer the ADC's kick; only bandwidth can.
     - Fails the sampled error
     - Buffer budgets: closed-loop pole at least 2.3 MHz, sourcing at least 30 uA, phase margin at
       0.3, 2 and 2.3 pF.
     - Closed: closed-loop pole 2.73, 2.97 and 3.01 MHz at 0.3, 2 and 2.3 pF worst (ss_cold, 125 C),
       phase margin 69.9, 65.2 and 64.4 deg worst (ff_hot, 125 C), MP6 at about 60 uA (buffer_ac,
       schematic, signoff run). The open-loop gain fell to 70.2 dB against its 80 dB budget
       (buffer_a0, pending with three attempts).
   * - DR28
     - rc extraction would count the typed routes twice; if it fails, typed resistors cannot sit in
       core.spice or above it.
     - Eats budget or fails LVS
     - Magic's resistance extraction crashed on the core (as on rarray alone), so the routes are drawn
       as the kit's metal resistors, which the capacitance-only extraction keeps and LVS compares
       with ip/core.spice within 1 %; no typed route is left in any netlist.
     - Closed for the routes (core run, LVS). The paths inside the leaves and the routes' via stacks
       are in no channel run: their gain effect, -0.002 and -0.004 % for the leaves (rarray and sense
       runs) and under 0.01 % with the stacks, is held by the paths_gain rows. The crash stands as a
       ``tool:`` row in signoff/pending.

Findings while closing the supply and ADC rows
----------------------------------------------

These came from the runs of the step "The output against a real ADC and real supplies", not from a
review. No port, bias line or block was added.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Run and status
   * - DR29
     - The buffer pair's n-well at VDD couples VDD ripple into both gates through their gate-to-well
       capacitance; FB's divider (630 kOhm) held its share far less than INP's 25 kOhm source, which
       gave 12 mV p-p at OUT for 100 mV p-p at 100 kHz. Moving the well to the source instead cost
       0.2 V of VSG and the input range at ff_hot.
     - Fails the supply rows
     - R_F || R_G matched to R_L (25 kOhm), so the coupled ripple is common mode; the well stays at
       VDD.
     - Closed: ripple_vdd_100k 0.94 mV at tt; the planted fault buffer_divider_old_units reads
       12.3 mV and is caught (signoff run).
   * - DR30
     - HN1 and HN4 run in triode (47 mV), so HP1 and HP4 take the whole rail drop, up to 8 V. Rail
       ripple modulates their drain current, and above the loop's bandwidth I4 carries it to OUT:
       13.7 mV p-p at 100 kHz (ff_hot, 2.2 A). D3's coupling to the dp1 and dp4 buses (60 fF)
       added to it.
     - Fails the supply rows
     - D3 shielded from the dp1 bus. Ideal cascodes under HP1 and HP4 cut the figure 7.7 times in
       an AC run, but real HV PMOS cascodes only 1.5 times at ff_hot, where their own impact
       ionisation at 7 V carries the ripple; the drop would have to be split over two devices, a
       change to the architecture that needs its review first.
     - Open: ripple_rail_100k, ripple_rail_1m and shift_rail_1m pending with three attempts.
   * - DR31
     - With MP6 2.5 times wider, VBP's fall as IBIAS arrives couples through its gate overlap into
       OUT while MN6 is still off, and OUT goes 4.5 mV below VSS: MP6 sees 1.9845 V at VDD 1.98 V.
     - Exceeds a 01v8 rating
     - Two diode-connected PMOS in series keep OUT up while the bias is absent.
     - Closed: lv_vds_modes 1.9771 V (signoff run).
   * - DR32
     - VDD dropping and returning in 1 or 2 us while the rail stays up takes MPSUb past 1.98 V.
     - Exceeds a 01v8 rating
     - None; the datasheet states it.
     - Open: no bench brings VDD back.
