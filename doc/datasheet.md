# railsense datasheet

railsense measures the current in a transmitter supply rail of 4.5 to 9 V through an external
25 mOhm shunt and gives your 1.8 V ADC 0.5 V/A into 2 pF, which is 0.22 to 1.1 V for 0.44 to
2.2 A. It works from -40 to 125 C. A replica-resistor loop on the rail side holds the lower end of a
2.5 kOhm res_high_po replica (R_K, 1e5 times the shunt) at the load side of the shunt, so the
replica carries 1e-5 of the load current. High-voltage cascodes take the rail drop, so no gate
sees more than 5 V. A ratio mirror copies the replica current into a 25 kOhm load of ten replica
units, and a gain-of-2 buffer drives the ADC. Every factor of the gain is a ratio of like devices,
and the shunt is the only absolute value.

## Pins

The top cell is `railsense rsp rsn out ibias vdd vss`.

| pin | direction | range | description |
|---|---|---|---|
| rsp | input | 4.5..9 V | Rail side of the shunt, connected at the shunt's pad. Feeds R_K, the n-well of the input pair and the bias block's cascode replica. |
| rsn | input | RSP - 55 mV..RSP | Load side of the shunt, connected at the shunt's pad. Source of HP3, which draws I_RK/9 (0.49..2.4 uA by design). |
| out | output | 0.22..1.1 V | 0.5 V/A times the shunt current, from the buffer, for a 2 pF load. |
| ibias | input | 1 uA into the pin | Bias reference into an NMOS diode to VSS. |
| vdd | supply | 1.62..1.98 V | Supply of the buffer, the output mirror and the bias block. |
| vss | ground | 0 V | Ground and substrate. |

## Operating conditions

| condition | min | typ | max | note |
|---|---|---|---|---|
| rail at RSP | 4.5 V | 6.75 V | 9 V | fed through 20 mOhm in every bench |
| VDD | 1.62 V | 1.8 V | 1.98 V | |
| temperature | -40 C | 27 C | 125 C | |
| shunt current | 0.44 A | 1.1 A | 2.2 A | load steps with 1 us edges |
| shunt | | 25 mOhm | | external, taken as exact |
| IBIAS | | 1 uA | | from a source of 50 MOhm and 1 pF in every bench |
| load on OUT | | 2 pF | | the ADC's sampling capacitor |

The three corners are tt (1.8 V, 27 C, rail 6.75 V), ss_cold (ss, high R and C, 1.62 V, -40 C,
rail 4.5 V) and ff_hot (ff, low R and C, 1.98 V, 125 C, rail 9 V). Rows on settling, start-up
and stability also run at -40 and 125 C at each corner.

## Absolute maximum ratings

| quantity | rating |
|---|---|
| RSP and RSN to VSS | 0..9 V, including a ramp from 0 to 9 V in 1 us |
| RSP - RSN | 250 mV (10 A in the shunt) for 30 us at a 9 V rail |
| RSN - RSP (reverse current) | 5 mV (0.2 A reversed) for 20 us |
| VDD | 1.98 V |
| any g5v0d10v5 device | 5.0 V across gate and source, 10.0 V across drain and source |
| any 01v8 or 01v8_lvt device | 1.98 V across gate and source and across drain and source |

The pin ratings are the conditions that were simulated, not limits found by stressing the part.
The device limits are the specification's. The stress benches find every device in the simulated
netlist and print the largest |Vgs| and |Vds| of each device class. Every figure below is from
one `signoff run signoff/railsense.toml` with the core extracted, and the corner of each figure is
in parentheses.

| bench and condition | HV \|Vgs\| | HV \|Vds\| | 01v8 \|Vgs\| | 01v8 \|Vds\| |
|---|---|---|---|---|
| railsweep, rail 4.5 -> 9 V at 1.1 A | 1.97 V (ss_cold) | 8.24 V (ff_hot) | 1.38 V (ss_cold) | 1.919 V (ff_hot) |
| ramp, rail 0 -> 9 V in 1 us, 0.44 and 2.2 A | 1.98 V (ff_hot) | 8.92 V (ss_cold) | 1.41 V (ss_cold) | 1.956 V (ff_hot) |
| ramp at VDD 1.98 V and -40 C | | | | 1.976 V (ss_cold) |
| overload, 9 V, 4.4 A then 10 A, back to 2.2 A | 2.79 V (ff_hot) | 8.05 V (tt) | 1.42 V (ss_cold) | 1.922 V (ff_hot) |
| overload at VDD 1.98 V and -40 C | | | | 1.957 V (ss_cold) |
| modes, VDD after the rail, 0.2 A reversed | no row | no row | 1.88 V (ff_hot) | 1.977 V (ff_hot) |
| limit | 5.0 V | 10.0 V | 1.98 V | 1.98 V |

The largest 01v8 |Vds| is within 3 mV of its limit where VDD is 1.98 V (the PMOS output source MP6
with OUT near 0 V at power-up, held there by the buffer's keeper), so you must not run VDD above
1.98 V.
The ramp and overload benches take a 10 ns largest step, fine enough for the fast edges of the
internal nodes. After the 10 A overload the output is back within 1 % FS of its 2.2 A value in
10.3 us (ff_hot, limit 20 us).

## Electrical characteristics

Each figure is the worst over the three corners, and the corner column says where it occurred. Rows
that name -40 or 125 C ran at both temperatures at each corner, and the mismatch rows and power run
at tt only. "Extracted core" means the drawn floor plan (sense_core, sense_hp, rarray and the
routes between them) extracted as one cell, and the output mirror, bias and buffer from their
schematics. The extraction holds capacitance and the resistance of the routes between the leaves
that carry current, which are drawn as the kit's metal resistors. The paths inside each leaf that
carry current into R_K or R_L or along the Kelvin lines hold no resistance in the channel's runs, and
the leaves' runs hold their effect on the gain to 0.05 % from the drawn geometry. Channel figures
come from one
`signoff run signoff/railsense.toml`. The rows on the core, the stage and the array alone come from
`signoff run signoff/core.toml`, `signoff run signoff/sense.toml` and `signoff run signoff/rarray.toml`. Gain is the endpoint slope
from 0.44 to 2.2 A, offset is the zero-current intercept of that line referred to the shunt, and
full scale (FS) is 1.1 V.

The specification's rows:

| parameter | limit | figure | corner | view | run |
|---|---|---|---|---|---|
| worst error, 0.44..2.2 A | 2.0 % FS | 0.029 % FS | tt | extracted core | transfer |
| worst error, 0.44..2.2 A | 3.0 % FS | 0.329 % FS | ss_cold | extracted core | transfer |
| gain error against 0.5 V/A | +-2 % | -0.481 % | ss_cold | extracted core | transfer |
| nonlinearity | 0.5 % FS | 0.062 % FS | ss_cold | extracted core | transfer |
| offset at the shunt, 3 sigma of 30 samples | 4.5 mV | 2.84 mV | tt | extracted core | transfer |
| line, rail 4.5 -> 9 V at 1.1 A | 11 mV | 1.29 mV | ff_hot | extracted core | railsweep |
| settling to 1 % of the step, 0.44 -> 2.2 A | 10 us | 8.91 us | ss_cold, 125 C | extracted core | step |
| start-up after the 1 us rail ramp | 25 us | 21.2 us | ss_cold, 125 C | extracted core | ramp |
| power from rail and VDD, 9 V, 1.1 A | 1.0 mW | 0.273 mW | tt | extracted core | power |
| buffer phase margin, 2 pF | 60 deg min | 65.2 deg | ff_hot, 125 C | schematic | buffer_ac |
| Va=Vb loop phase margin, 0.44 and 2.2 A | 45 deg min | 71.2 deg | ff_hot, -40 C | extracted core | loop_ac |
| sense stage alone, I4 against (4/9) I_RK | +-2 % | +0.078 % | ff_hot | extracted | sense_dc |
| core alone, voltage across R_L per ampere against 0.25 V/A | +-2 % | -0.442 % | ss_cold | core extracted as one cell | core_dc |
| array alone, R_L/R_K against 10 | +-2 % | -0.002 % | ss_cold | extracted | rarray_dc |
| model against the channel, gain at 1.1 A | +-0.5 % | -0.049 % | ff_hot | model, fitted from extracted core blocks | model |
| offset, stretch | 2.0 mV | 2.84 mV, missed | tt | extracted core | transfer |
| nonlinearity, stretch | 0.2 % FS | 0.062 % FS | ss_cold | extracted core | transfer |

The stretch rows are printed and gate nothing. The offset of 2.84 mV at the shunt equals 114 mA
of load current, or 57 mV at OUT. The mismatch rows draw a fixed seed for each device in netlist
order, so a netlist with other devices draws differently: the same seeds gave 2.75 mV before the
buffer's clamp, the split start-up feed and the mirror's hold capacitor were added, 2.50 mV after,
2.82 mV with the core extracted as one cell, and 2.84 mV with the faster buffer and the mirror's
ripple repairs. The core_dc bench feeds R_L through the channel's
own output mirror (schematic), so core_gain includes the mirror's error.

The project's own rows:

| parameter | limit | figure | corner | view | run |
|---|---|---|---|---|---|
| settling, down step 2.2 -> 0.44 A | 20 us | 19.1 us | ss_cold, 125 C | extracted core | step |
| gain spread, 3 sigma of 30 samples | 1.4 % | 1.007 % | tt | extracted core | transfer |
| overload recovery, 10 A -> 2.2 A | 20 us | 10.3 us | ff_hot | extracted core | overload |
| start-up with VDD after the rail | 25 us | 56.4 us, not met | ff_hot | extracted core | modes |
| output at zero current, after 0.2 A reversed | 50 mV | 36.8 mV | tt | extracted core | modes |
| peak-to-peak output at zero current | 11 mV | 41.5 mV, not met | ff_hot | extracted core | modes |
| R_L/R_K against 10 | +-0.1 % | -0.002 % | ss_cold | extracted | rarray_dc |
| R_L/R_K sigma of 30 samples | 0.2 % | 0.153 % | tt | extracted | rarray_dc |
| R_L's foot, XRL10's head to the vlo pin | 2.5 Ohm | 1.10 Ohm | | drawn geometry | paths |
| current paths that need li1 or a tap (rarray, sense_core, sense_hp) | 0 | 0, 0, 0 | | drawn geometry | paths |
| gain change of the paths inside the leaves, which the channel's runs do not hold (rarray, sense_core) | +-0.05 % | -0.0021 %, -0.0036 % | | drawn geometry | paths |
| gate or body share under metal, largest difference in a set (HP2/HP3, MN1:MN2:MN3, HP1/HP4, R_K/R_L) | 1 % | 0.18 %, 0.13 %, 0.63 %, 0.15 % | | drawn geometry | cover |
| the floor plan's own metal over any gate or resistor body (core, core_open) | 0 um2 | 0, 0 um2 | | drawn geometry | cover |
| the model's own gain against 0.5 V/A | +-2 % | -0.408 % | ss_cold | model, fitted from extracted core blocks | model |
| model against the channel, output at 1.1 A | +-1 mV | -0.034 mV | ss_cold | model and extracted core | model |
| model against the channel, line change 4.5 -> 9 V at 1.1 A | +-1 mV | +0.0014 mV | ss_cold | model and extracted core | model |
| model against the channel, bow over nine currents | 0.05 % FS | 0.022 % FS | ff_hot | model and extracted core | model |
| ADC's sample after a 500 ns window, from 0 V, largest of 0.44, 1.1, 2.2 A | +-1 mV | -0.044 mV | ss_cold | extracted core | adc_kick |
| the same, from 1.8 V | +-1 mV | -0.013 mV | ss_cold | extracted core | adc_kick |
| OUT ripple, 100 mV p-p on VDD at 100 kHz, 0.44 and 2.2 A | 5 mV p-p | 4.88 mV p-p | ss_cold | extracted core | ripple |
| OUT ripple, 100 mV p-p on VDD at 1 MHz | 5 mV p-p | 13.6 mV p-p, not met | ss_cold | extracted core | ripple |
| OUT ripple, 100 mV p-p on the rail at 100 kHz | 5 mV p-p | 13.7 mV p-p, not met | ff_hot | extracted core | ripple |
| OUT ripple, 100 mV p-p on the rail at 1 MHz | 5 mV p-p | 5.96 mV p-p, not met | ss_cold | extracted core | ripple |
| mean OUT shift under that ripple, VDD at 100 kHz and 1 MHz | +-0.1 mV | -0.024, +0.029 mV | ss_cold | extracted core | ripple |
| mean OUT shift, the rail at 100 kHz and 1 MHz | +-0.1 mV | -0.033 mV, +0.106 mV not met | ff_hot | extracted core | ripple |
| buffer phase margin, 0.3 pF and 2.3 pF | 60 deg min | 69.9, 64.4 deg | ff_hot, 125 C | schematic | buffer_ac |
| buffer closed-loop pole, 0.3, 2 and 2.3 pF | 2.3 MHz min | 2.73, 2.97, 3.01 MHz | ss_cold, 125 C | schematic | buffer_ac |
| buffer open-loop gain | 80 dB min | 70.2 dB, not met | ff_hot, 125 C | schematic | buffer_ac |

The ripple and kick rows have goals of 1 mV p-p and 0.44 mV (1 LSB of 12 bits on 1.8 V) as stretch
rows. The kick rows meet theirs at every corner, and the ripple rows meet theirs only for VDD at
100 kHz at tt. The stress rows are in Absolute maximum ratings. The power bench also reads 85.4 uA from VDD at
1.1 A and 97.1 uA at 2.2 A (tt, extracted core), of which the buffer's output stage takes about 60 uA
so that it can source the ADC's charge. The gain spread read 1.466 %, 1.139 % and 1.105 % on the earlier draws described above,
and a 30-sample estimate of a sigma is itself uncertain by about 13 %, so the row is met but not
by a wide margin. The paths rows come from `make paths`'s solver on the drawn geometry at the kit's
typical sheet values (signoff runs of the rarray and sense configurations). The cover row counts the
metal over each matched unit's gate or body other than its own strips, heads and gate contact; HP1/HP4's
0.63 % comes from the metal3 lines to their pins, which cross one unit of each and 1 um more of HP1's.

## Typical curves

`make plots` draws the first four, and the supply rejection curves, from a `signoff sim` run of the
named benches.

![Transfer error](plot_transfer_error.png)

Output error against 0.5 V/A over 0.44..2.2 A at tt, ss_cold and ff_hot (signoff sim of the transfer bench, extracted core).

![Load step](plot_step.png)

Output for the steps 0.44 -> 2.2 A and back at each corner, -40 and 125 C (signoff sim of the step bench, extracted core).

![Start-up](plot_startup.png)

Output after the 1 us rail ramp to 9 V with 0.44 and 2.2 A loads at each corner (signoff sim of the ramp bench, extracted core).

![Phase margins](plot_phase_margin.png)

Phase margin of the buffer and of the Va=Vb loop at each corner, -40 and 125 C (signoff sim of buffer_ac on the schematic and loop_ac on the extracted core).

![Drawn core](layout_core.png)

The drawn core, 209.2 x 105.6 um (22101 um2), that the signoff runs extract as one cell, with rarray on the left, sense_core in the centre and sense_hp on the right (layout/core.py, drawn by `make layout-plots`). The routes between the leaves that carry current are the kit's metal resistors, and a metal2 bus under the floor plan ties the three substrate rings to the vss pin.

## Theory of operation

### Sense loop

The shunt sits between RSP and RSN. R_K runs from RSP to the node Va, and the loop forces Va to
equal RSN, so the drop across R_K equals the drop across the shunt. HP2 is diode-connected with
its source at Va. HP3 shares HP2's gate G and has its source at RSN. The ratio mirror below the
cascodes (MN1:MN2:MN3 = 4:1:1) sets I2 = I3 = I1/m with m = 4. HP3's drain D3 is the loop's
high-impedance node and drives the gates of HP1 and HP4, whose sources are at Va. If Va rises
above RSN, G follows it, HP3 loses gate drive, D3 falls, HP1 and HP4 conduct more, and the extra
current through R_K pulls Va back down.

R_K carries the currents of HP1, HP2 and HP4, and HP1 and HP4 are equal, so at balance:

```
I_RK = I1 + I2 + I4 = I1 (2 + 1/m)
I_RK R_K = Isense R_shunt                          (Va = RSN)
I1 = I4 = I_RK / (2 + 1/m) = (4/9) I_RK            (m = 4)
```

The HV cascodes HN1 to HN4 (gates at VCASN) take the rail drop, so the 01v8 mirror below them
sees about VCASN less an HV threshold. HN1:HN2 is 4:1, like I1:I2, so the cascodes run at one
current density and MN2 and MN3 see drains close to MN1's. An error in I2/I1 moves the gain by
only 1/9 of itself. The input pair HP2/HP3 and the match of MN2 to MN3 set the offset.

### Output mirror

I4 leaves HN4's source into the output mirror. Its input diode MNI is a twin of MN1 (type,
length and density), so HN4's source sits at HN1's and HP1 and HP4 see equal source-drain
voltage. An NMOS 4:1 copies I4/4 into one PMOS unit, and a PMOS 1:9 copies that into nine units
that feed VLOAD. Both mirrors are cascoded. The load current is (9/4) I4, which is I_RK again:

```
I_LOAD = (9/4) I4 = I_RK
V_LOAD = I_LOAD R_L = (R_L/R_K) Isense R_shunt = 10 x 25 mOhm x Isense = 0.25 V/A x Isense
V_OUT  = (1 + R_F/R_G) V_LOAD = 0.5 V/A x Isense
```

By design, over 0.44..2.2 A the shunt drops 11..55 mV, R_K at its tt value carries 4.4..22 uA,
I4 is 2.0..9.8 uA and VLOAD is 0.11..0.55 V. The absolute value of R_K drops out, and only
R_L/R_K remains.

A 34 fF capacitor to VDD holds the node X1 between the 4:1 output unit and its cascode. On a rail
ramp both are off while IIN rises, and without the capacitor the cascode bias lifted X1 to 2.0 V.
Its far plate is on VDD so that VDD ripple feeds the cascode a current that offsets the one the
PMOS diode's node draws through its capacitance to VSS. The cascodes are drawn as two fingers with
the drain between them, and 75 fF from the units' common drain P2 to VSS takes back the current that
the cascodes' gate overlap and drain junctions couple from VDD into VLOAD. VCASP is held to VDD by
1.8 pF, because the units run at only 0.13..0.23 V across them and turn any lag of VCASP into output
current. At ss, -40 C and 1.62 V the cascode MNC runs out of room at the top currents, and that is
where the VDD ripple row is not met (Supply rejection).

### Replica and load array

Every resistor in the array is one res_high_po unit (w = 2.85 um, l = 20.7 um, 2.5 kOhm at tt).
R_K is four units, two series pairs in parallel, which gives one unit's value with four units'
area for matching. R_L is ten units in series. The units are interdigitated with dummies at both
ends. R_K's lower end is brought out twice. The sense pin va goes to HP2's source alone and
carries only I2, and the force pin vaf carries I1 + I4 to HP1, HP4 and their n-well through a
metal1 strap that lies outside the sensed drop. HP3's line from RSN carries I3 = I2 and is drawn
like HP2's line from va, so their drops cancel.

R_L's foot leaves the array on metal as its own pin, vlo, and meets VSS at one point, where the
buffer's R_G returns too. No other current shares that return, so a ground drop elsewhere on the
die does not appear across R_L. Every substrate and well ring carries metal1 on all four sides, and
no signal current reaches a pin through li1, a tap or a well.

### Buffer

The buffer is a two-stage Miller OTA on VDD in a non-inverting gain of 2. The first stage is a
pfet_01v8_lvt pair (MP1 on INP, MP2 on the feedback) with an 8 uA tail over an NMOS mirror (MN3,
MN4), with its n-well at VDD so that the pair stays saturated at INP = 0.11 V at ff_hot. The second
stage is MN6 with the current source MP6, which runs at about 60 uA so that it can source the ADC's
charge. A 0.68 pF MIM capacitor with a 10 kOhm res_high_po nulling resistor sets the compensation,
and the closed-loop pole lies at 2.7 to 5.9 MHz over the corners and the three loads (buffer_ac,
schematic). R_F and R_G are each two res_high_po units of about 25 kOhm, drawn as four separate
instances of one unit. R_F || R_G then equals INP's source impedance R_L, so the VDD ripple that the
pair's n-well couples into both gates is common mode. C_F across R_F adds phase at the crossover.
MN6 is of MN3's type, so the first stage's output tracks its mirror over temperature and the
systematic offset stays small. The open-loop gain is 70 to 75 dB, short of its 80 dB budget, and
costs 0.05 to 0.06 % of gain (the loop gain at 100 Hz, buffer_ac, schematic).

Two diode-connected PMOS in series from VDD keep OUT above VSS while IBIAS is absent. Without them,
VBP's fall as IBIAS arrives coupled through MP6's gate overlap into OUT while MN6 was still off, and
OUT went 4.5 mV below VSS, past MP6's 1.98 V rating at VDD 1.98 V. They carry almost nothing once
OUT is up.

An output clamp, MPC, feeds the first stage's output once OUT comes within about 0.1 V of VDD. In
overload MN6 then stays on, and at recovery the first stage's tail current no longer pushes OUT
above VDD through the Miller capacitor. MPC leaks 0.3 to 4 mV into OUT at VDD - 0.3 V, well above
the 1.1 V full scale.

### Bias

IBIAS (1 uA) enters the NMOS diode MNB0, and NMOS copies of it feed three PMOS diodes. MPB sets
VBP, which biases the buffer and sources 1 uA for the output mirror's cascode follower and, by design, about
0.2 uA for the start-up feed VSU. The start-up feed is two devices in series, because VSU can dip
about 1 mV below VSS when m1 falls, and a single device would then see more than VDD. MPCP sets VCASP for the output mirror's cascodes. VCASN must come
from the rail, because VDD at 1.62 V cannot hold an HV cascode over a 01v8 diode at -40 C. The
third copy, behind an HV NMOS cascode whose gate is at VDD, draws the reference of an HV PMOS
mirror from RSP. That mirror feeds a replica of one HN1 unit over 01v8 devices at about HN1's and
MN1's largest current density, so VCASN follows what HN1 needs over process and temperature. A
1 pF capacitor slows the rise of VCASN when IBIAS arrives, so the ratio mirror sinks before HN2
and HN3 turn on.

### Start-up kick and clamp

I2 and I3 scale with I1, so the loop also balances with every current at zero, and the rail ramp
couples D3 up with Va through the gates of HP1 and HP4. The loop is off after every ramp. The
start-up kick feeds VSU into an HV NMOS diode (MK0) that MK1 mirrors 4:1 as a sink of about
0.8 uA on D3 (by design, from VSU's 0.2 uA). MNK, a four-unit copy of I1, pulls VSU down once I1 exceeds, by design, about 10 % of its
0.44 A value, which turns the kick off. A matched dummy (MKD) puts the same off-state leakage on
G as MK1 puts on D3.

In overload the loop cannot hold Va at RSN, HP3 starves and D3 would fall toward VSS, putting
the rail across the gates of HP1 and HP4. Three diode-connected HV PMOS devices in series, in an
n-well at Va, clamp Va - D3 at 3.5..4 V and carry pA at the operating point.

## Blocks

Each leaf is one SPICE subcircuit under ip/. The drawn floor plan `core rsp rsn iout vload vlo vcasn
vsu vaw vss` (ip/core.spice) joins sense_core, sense_hp and rarray with the routes between them,
each route that carries current as the kit's metal resistor of its drawn length and width. Its
ports are those of the leaves that leave the floor plan, and vaw, HP1/HP4's n-well at Va, for the
well's stand-in diode one level up. `core_open` is the same floor plan without the D3 link, with d3
(sense_core's side) and d3h (sense_hp's side) as ports, for the loop gain. The top cell `railsense`
holds the core, its well diodes (`core_wells`), the output mirror, the bias and the buffer, and no
devices of its own.

`sense_core rsp va rsn d3 dp1 dp4 iout vcasn vsu vss` holds HP2, HP3, HN1 to HN4, the ratio
mirror, the clamp and the kick.

| port | direction | description |
|---|---|---|
| rsp | supply | n-well of HP2 and HP3, so both see the shunt drop as Vsb at balance |
| va | input | Kelvin sense of R_K. Source of HP2, n-well and top of the clamp |
| rsn | input | Source of HP3 |
| d3 | output | Drain of HP3, the gate line of HP1 and HP4. Foot of the clamp and drain of the kick |
| dp1, dp4 | input | Drains of HP1 and HP4, into the cascodes HN1 and HN4 |
| iout | output | Source of HN4, I4 into the output mirror |
| vcasn | input | Gate of HN1 to HN4 and the deep n-well of HN2 and HN3 |
| vsu | input | Start-up feed from the bias block |
| vss | ground | |

`sense_hp dp1 dp4 d3 va vss` holds HP1 and HP4, four units each, each unit the size of HP2's two
units together. Their n-well is at Va, so the impact-ionisation current of the HV PMOS at up to
8 V of drain voltage returns through R_K with the channel current.

| port | direction | description |
|---|---|---|
| dp1, dp4 | output | Drains of HP1 and of HP4 |
| d3 | input | Gates of all eight units |
| va | input | Sources and n-well, from the force pin vaf |
| vss | ground | Substrate tap ring |

`rarray rsp va vaf vload vlo vss` holds R_K, R_L and two dummies.

| port | direction | description |
|---|---|---|
| rsp | input | Upper ends of R_K, from RSP through the drawn route |
| va | output | Sense tap of R_K's lower end, to HP2's source alone |
| vaf | output | Force tap of R_K's lower end, to HP1, HP4 and their n-well |
| vload | input | Top of R_L, from the output mirror and to the buffer |
| vlo | output | Foot of R_L on metal, joined to VSS at the buffer's R_G foot in the level above |
| vss | ground | The dummies and the substrate tap ring |

`outmirror iin vload vcasp vcasn_lv vdd vss` draws 2.5 I4 from VDD.

| port | direction | description |
|---|---|---|
| iin | input | I4 (2.0..9.8 uA by design) into MNI, four units of MN1's size |
| vload | output | (9/4) I4 into R_L and the buffer input, 0.11..0.55 V |
| vcasp | input | Gate of the PMOS cascodes, from the bias block |
| vcasn_lv | input | About 1 uA from the bias block. The lvt follower MPF sets it to V(iin) + VSG, so the NMOS cascode MNC holds the 4:1 output's drain near V(iin) |
| vdd | supply | |
| vss | ground | |

The PMOS units are pfet_01v8_lvt because pfet_01v8 needs 1.17..1.27 V of VSG at ss and -40 C,
which leaves too little of 1.62 V for the NMOS unit and its cascode. Each PMOS unit has its own
cascode at VCASP, and the unit gates hang on the input cascode's drain (the wide-swing form), so
input and output units see the same VSD at any current.

`bias ibias rsp vcasn vsu vbp vcasp vcasn_lv vdd vss` holds the reference mirrors, the cascode
gates and the VCASN replica.

| port | direction | description |
|---|---|---|
| ibias | input | 1 uA into the diode MNB0 |
| rsp | supply | Rail feed of the VCASN replica |
| vcasn | output | Gate of the HV cascodes in the sense stage |
| vsu | output | About 0.2 uA (by design) into the start-up diode MK0 |
| vbp | output | Gate of the PMOS diode MPB (W = 2 um, L = 2 um at 1 uA), the buffer's current reference |
| vcasp | output | Gate of the output mirror's PMOS cascodes |
| vcasn_lv | output | About 1 uA into the output mirror's follower MPF |
| vdd | supply | |
| vss | ground | |

`buffer inp out vbp vdd vss` holds two subcircuits, the OTA `buffer_ota inp fb out vbp vdd vss`
and the feedback network `buffer_fb out fb vss`. The buffer_ac bench breaks the loop at OUT
between them.

| port | direction | description |
|---|---|---|
| inp | input | VLOAD, 0.11..0.55 V from R_L's 25 kOhm |
| out | output | 2 INP, 0.22..1.1 V into 2 pF |
| vbp | input | Bias of the tail MP5 and the output source MP6 |
| vdd | supply | |
| vss | ground | Also R_G's foot, which returns with the OTA's 27..31 uA |

While the buffer is a schematic, R_G's foot and R_L's foot (vlo) meet at one VSS node. When the
buffer is drawn, R_G's foot gets its own port and route to the end of vlo's route, so that the OTA's
ground current does not flow in the divider's reference.

## Application notes

### Shunt connection

Connect RSP and RSN as Kelvin lines to the pads of the shunt, away from the load current path.
Any resistance between a pad and the shunt body that carries load current adds to R_shunt one to
one, and 1 mOhm there is 4 % of gain. The RSP line carries I_RK in series with R_K, so every
ohm in it lowers the gain by 0.04 %, and the bias block's rail current through it adds an offset
of that current times the line's resistance. The RSN line carries only I3, a ninth of I_RK, and
each ohm in it raises the gain by a ninth as much. Every bench feeds the rail through 20 mOhm,
which drops 44 mV at 2.2 A, so the rail at the shunt moves with the load. The figures hold for
that source.

### IBIAS

Sink 1 uA into the ibias pin from a high-impedance current source. Every bench uses 50 MOhm in
parallel with 1 pF at the pin. IBIAS sets bias points only, since the gain is a set of ratios.
No run moves IBIAS away from 1 uA, so its tolerance is not characterized.

### Driving the ADC

OUT drives a sampling ADC directly. The adc_kick bench switches 2 pF onto OUT through 200 Ohm for
500 ns every 2 us, with 0.3 pF of routing fixed on OUT, after a reset to 0 V or to 1.8 V (another
channel's value). OUT dips when the capacitor connects and recovers within the window. The sample at the end of the window differs from OUT before sampling by at most 0.044 mV
(ss_cold, 2.2 A, from 0 V), well inside 1 LSB of 12 bits on 1.8 V (0.44 mV). The window that you
need for 1 LSB, from a long window at each output level (adc_kick, extracted core):

| output | from 0 V | from 1.8 V |
|---|---|---|
| 0.22 V (0.44 A) | 0.17 us | 0.18 us |
| 0.55 V (1.1 A) | 0.27 us | 0.24 us |
| 1.1 V (2.2 A) | 0.32 us | 0.25 us |

Each figure is the worst of tt, ss_cold and ff_hot. The buffer's phase margin is 65.2 deg with
2 pF, 69.9 deg with 0.3 pF (the ADC disconnected) and 64.4 deg with 2.3 pF (connected), worst at
ff_hot and 125 C (buffer_ac, schematic). After a step from 0.44 to 2.2 A the output is within 1 %
of the step in 8.91 us, and after the step down within 1 % in 19.1 us (step, ss_cold, 125 C,
extracted core), so sample at least 20 us after a load change if you need full accuracy. If your
ADC's input network differs from 200 Ohm and 2 pF, run adc_kick with it before you rely on these
figures.

## Supply rejection

The ripple bench puts a sine of 100 mV peak to peak on one supply at a time, after the channel has
started, and reads OUT's peak to peak and the shift of its mean over whole periods. The rail
ripple moves RSP and RSN together with the load current fixed. Each figure is the worse of 0.44
and 2.2 A (ripple, extracted core):

| ripple on | 100 kHz | 1 MHz | mean shift |
|---|---|---|---|
| VDD | 0.94..4.88 mV p-p | 2.88..13.6 mV p-p | -0.024..+0.029 mV |
| the rail | 5.41..13.7 mV p-p | 3.95..5.96 mV p-p | -0.033..+0.106 mV |

The row limit is 5 mV p-p. On VDD the figures at tt and ff_hot are 0.94..1.15 mV at 100 kHz and
2.88..3.30 mV at 1 MHz. At ss, -40 C and 1.62 V the output mirror's cascode runs out of room at
the top currents, its bias follows VDD, and VLOAD carries the ripple (13.6 mV at 1 MHz). On the rail
the ripple rides on HP1 and HP4, which take the whole rail drop: the ripple modulates their drain
current, and above the loop's bandwidth I4 carries it to the output (13.7 mV at 100 kHz, ff_hot,
2.2 A). Cascodes under HP1 and HP4 would hold their drains to the rail. In scratch AC runs of the
extracted core (not committed benches), ideal cascodes read 7.7 times less at that corner, but HV
PMOS cascodes only 1.5 times, because at 9 V and 125 C their own impact ionisation carries the
ripple; the drop would have to be split over two devices. The mean output moves by at most 0.106 mV, so an averaging ADC sees noise more than
error. Filter the supplies at the IP if your rail carries more than the figures here allow.

![Supply rejection](plot_supply_rejection.png)

OUT per volt of ripple on VDD and on the rail, at 0.44 and 2.2 A, tt, ss_cold and ff_hot (signoff
sim of the psrr_ac bench, extracted core). The AC analysis runs from the operating point that the
bench first checks to be the running one. Its worst rejection over 0.44, 1.1 and 2.2 A (OUT per
volt, negated):

| ripple on | corner | 10 kHz | 100 kHz | 1 MHz |
|---|---|---|---|---|
| VDD | tt | 54.4 dB | 40.6 dB | 30.8 dB |
| VDD | ss_cold | 31.4 dB | 26.2 dB | 17.3 dB |
| VDD | ff_hot | 54.5 dB | 38.8 dB | 29.6 dB |
| the rail | tt | 35.7 dB | 23.2 dB | 27.9 dB |
| the rail | ss_cold | 38.1 dB | 25.3 dB | 24.5 dB |
| the rail | ff_hot | 31.1 dB | 17.2 dB | 28.1 dB |

26 dB matches the ripple rows' 5 mV p-p for 100 mV p-p; the psrr rows are printed as stretch rows.

## Zero current and power-up

With no load current the loop's only balance is I1 = 0, so it rests at the threshold of the kick.
The kick turns on, I1 rises past its threshold, the kick turns off, and the output then decays
roughly as 1/t until the kick fires again about every 40 us. OUT at zero current reads 25.5 to
36.8 mV, worst at tt, and moves by up to 41.5 mV peak to peak at ff_hot (modes, extracted core).
A reversed current (RSN above RSP) puts the loop in the same state. Read currents below 0.44 A as
outside the specified range.

With VDD and IBIAS present before the rail ramps from 0 to 9 V in 1 us, the output settles within
1 % FS in 11.9 to 21.2 us over the corners and both temperatures, worst at ss_cold and 125 C
(ramp, extracted core). With the rail first and VDD and IBIAS arriving about 20 us later, the
modes bench times two start-ups, VDD arriving at zero current and the step to 0.44 A after 0.2 A
reversed. The worse of the two takes 28.5 to 56.4 us over the corners, worst at ff_hot after the
reversed current (modes, extracted core). Bring up VDD and IBIAS with or before the rail if you
need the 25 us start-up. On a first power-up, in either order, every 01v8 device stays within
1.98 V (ramp and modes, extracted core). When VDD drops and returns in 1 or 2 us while the rail
stays up, the start-up feed's lower device (MPSUb) goes past 1.98 V (a scratch run with the core
extracted; no committed bench brings VDD back).

## What is not met

These items stand open in signoff/pending, and no release is cut while one does.

- Start-up with VDD after the rail takes 56.4 us against 25 us (ff_hot, modes, extracted core).
  After a reversed current the loop's drive on D3 is about 25 nA on about 6 pF. Three attempts
  (kick 5:1, floor sinks under I2 and I3, kick 4:1) are recorded in Design failures. A bias that
  speeds the loop either raises the zero-current output one to one or needs a cancelling current
  whose mismatch tilts the gain.
- The peak-to-peak output at zero current is 41.5 mV against 11 mV (ff_hot, modes, extracted
  core), from the same mechanism and with the same three attempts.
- OUT ripple for 100 mV p-p on the rail is 13.7 mV p-p at 100 kHz (ff_hot) and 5.96 mV p-p at
  1 MHz (ss_cold) against 5 mV, and the mean shift at 1 MHz is 0.106 mV against 0.1 mV (ripple,
  extracted core). Three attempts are recorded in Design failures, and the runs point to splitting
  the rail drop of HP1 and HP4 over two devices (Supply rejection).
- OUT ripple for 100 mV p-p on VDD at 1 MHz is 13.6 mV p-p against 5 mV at ss_cold (2.9 and 3.3 mV
  at tt and ff_hot), where the output mirror's cascode has no room. Three attempts are recorded in
  Design failures.
- The buffer's open-loop gain is 70.2 dB against its 80 dB budget (ff_hot, 125 C, buffer_ac,
  schematic), the price of its 3 MHz closed-loop pole. Three attempts are recorded in Design
  failures.
- The planted fault that moves HP3's source to Va in the sense_core schematic is a listed miss in
  `signoff run signoff/railsense.toml`. The channel simulates the drawn core's extraction, so a
  slip in the schematic never reaches it. LVS catches it in `signoff run signoff/sense.toml`.
- The planted layout fault that draws R_L's foot on li1 (about 73 Ohm, +0.3 % of gain) is a listed
  miss in `signoff run signoff/railsense.toml`, because the extraction holds no resistance inside
  a leaf. The drawn path's resistance catches it in `signoff run signoff/rarray.toml` (foot_ohm).
- The planted layout fault that puts R_L's via1 stacks back over the array's ring is a listed miss
  in `signoff run signoff/railsense.toml`. It joins R_L's ends to VSS, so the output collapses and
  the transfer bench's live check prints no figure, which is no catch. LVS catches it in
  `signoff run signoff/core.toml`.
- Magic's resistance extraction crashes on the core (and on rarray alone), so the core is extracted
  with capacitance only and its routes between the leaves are drawn as the kit's metal resistors.
  The via stacks in series with those routes (1.1 Ohm on the Va sense line, 0.75 Ohm at each end of
  R_L) and the paths inside the leaves are in no channel run. Their effect on the gain is under
  0.01 % by the drawn geometry (make paths and the core's route table).
- The diffusion and poly fill blocks are not drawn. Magic's sky130 tech reads those waffle-drop
  layers as obstructions that remove the devices under them from the extraction. The metal fill
  blocks (met1 to met4) cover the offset pair, the mirror row, the cascode pair, HP1/HP4 and the
  array. Ask for diffusion and poly fill to be kept off these areas when the chip is filled.
- The offset stretch row (2 mV) is missed at 2.84 mV. It gates nothing, and a chopped sense stage
  would be needed.

The output mirror, bias and buffer are not drawn, so every channel figure uses their schematics.

## Changes from the published sense stage

railsense builds on the sense stage of "A current sensor with a high-voltage sense stage for HV
battery modules, in a 0.25 um 60 V BCD process" (sections 2.1 and 2.2). The changes and their
reasons:

| change | reason |
|---|---|
| K = 1e5 (2.5 kOhm for 25 mOhm) in place of 1e6 | The shunt is 25 mOhm and drops 11..55 mV. At 1e5, R_K carries 4.4..22 uA, far above the junction leakage at 125 C. |
| A load of ten R_K units and a gain-of-2 buffer replace the square-law HN4 read-out | HN4's threshold drifts with temperature and its output goes as the square root of the current. A ratio of one resistor unit is linear and does not drift. |
| HP4's source is at Va | From RSN, any offset between Va and RSN would become a gain error of about 2 %/mV in weak inversion. |
| HP1 and HP4 run at HP2's current density | D3 then sits near G, so HN2 and HN3 see nearly equal drains. Eight gates on D3 against two on G keep the loop's crossover below its right-half-plane zero at low current. |
| HP3's drain D3 drives HP1 and HP4 | The loop gets one high-gain node with a defined drive. |
| m is set by a 01v8 mirror under HV cascodes that run at one density | The published ratio relies on HV devices at unequal drain voltage. A ratio of like units under cascodes holds over process and temperature. |
| VCASN comes from a replica fed from the rail | A 1.62 V supply cannot hold an HV cascode over a 01v8 diode at -40 C. |
| I2 and I3 stay self-biased, with a start-up kick | A fixed bias current would add an offset term. The self-biased loop has a zero-current state, and sections 2.1 and 2.2 describe no start-up. |
| A clamp from Va to D3 | In overload D3 falls and puts the rail across the gates of HP1 and HP4. |
| R_K of four units with Kelvin sense and force pins | One unit's mismatch alone would spend the gain spread, and the force current must stay outside the sensed drop. |
| HP1, HP4 and the clamp in an n-well at Va, HN2 and HN3 in isolated p-wells | The HV models' impact-ionisation current would otherwise bypass R_K or leave unequally by the substrate, which moved the output current by 39 % at 9 V (scratch line run, tt, schematic). |

## Behavioural model

model/railsense.va is a Verilog-A model of the channel with the pins rsp, rsn, out, vdd and vss.
`make model` compiles it with OpenVAF into build/model/railsense.osdi. Load it in ngspice with
`pre_osdi railsense.osdi` in the control section, then place it as
`Nchannel rsp rsn out vdd vss railsense_fit` with a `.model railsense_fit railsense ...` card.
The model has no ibias pin and needs no bias current.

The model computes its output as

```
vsh    = V(rsp) - V(rsn)
target = gain (vsh + vos) + bow (vsh - vshref)^2 + kline (V(rsp) - vrail0)
tau_k  = (vshref / vsh)^n_k / (2 pi f_k)           k = sense, mirror  (vsh held above vshref/10)
tau_b  = 1 / (2 pi fbuffer)
out    = target through the three lags, limited to vomin .. V(vdd) - vhead
```

and draws `irsp0 + grsp vsh` from RSP, `irsn0 + grsn vsh` from RSN and `idd0 + gdd vsh` from VDD.
vshref is the shunt voltage at 1.1 A (27.5 mV), so gain is the slope there and bow the curvature.
Every parameter is fitted by the model bench from block runs at the corner in question, so a
model card belongs to one corner. The bench (model/bench.py, a command bench of
signoff/railsense.toml) runs three short transients. The first holds the drawn core (the sense
stage with the array) and the bias block, with the output mirror's input as its load, and steps the load current
through six levels from 0.44 to 2.2 A (with 10 % steps) and the rail to 4.5 and 9 V. The second
feeds I4 into the output mirror with the core's R_L and the buffer as its load. The third drives the buffer
with 2 pF through R_L's 25 kOhm and adds an AC run. model/fit.py fits each block's transfer as a
parabola, composes the three, and reduces the steps as follows.

| parameter | meaning | from | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| gain x 25 mOhm | slope at 1.1 A, V/A | the three blocks' slopes at 1.1 A | 0.49968 | 0.49796 | 0.49993 |
| vos | offset at the shunt, mV | the three blocks' values at 1.1 A, referred to the shunt | 0.018 | 0.095 | -0.040 |
| bow | departure from the line at 1.32 A, mV at OUT | the three blocks' curvatures | -0.146 | +0.659 | -0.176 |
| kline | output per rail volt, mV/V | sense I4 at 4.5 and 9 V | 0.254 | 0.230 | 0.287 |
| fsense, nsense | sense loop pole at 1.1 A, kHz, and its exponent | the 10 % steps of I4 | 82.7, 0.96 | 104.0, 0.97 | 223.5, 1.16 |
| fmirror, nmirror | output mirror pole, kHz, and its exponent | the 10 % steps of VLOAD | 300.2, 0.14 | 386.0, 0.11 | 226.1, 0.20 |
| fbuffer | buffer closed-loop pole, kHz | -3 dB point of the AC run | 4119 | 3613 | 4586 |

The tt, ss_cold and ff_hot values are from the model bench of one `signoff run
signoff/railsense.toml`, the core extracted as one cell. In the same run the bench simulates the transistor channel and the model
side by side on the transfer bench's nine currents, at 1.0, 1.1 and 1.2 A, and with the rail
stepped from 4.5 to 9 V at 1.1 A. The model's slope at 1.1 A is within -0.026 % (tt), +0.013 %
(ss_cold) and -0.049 % (ff_hot) of the channel's (row model_gain, limit 0.5 %), its output at
1.1 A within 0.034 mV (model_out, 1 mV), its line change within 0.0014 mV (model_line, 1 mV) and
its departure from its own endpoint line within 0.022 % FS of the channel's (model_bow, 0.05 %
FS). The planted fault mirror_mpi_wide (the output mirror's PMOS input unit drawn w=13 instead of
12) moves the fitted gain far outside +-2 % and is caught by model_own_gain, which shows that the
parameters come from the circuit.

Use the model for system runs and long sweeps, not for corner cases of the circuit. It holds no
zero-current state, start-up, kick, overload clamp or mismatch. Its down step from 2.2 to 0.44 A
takes 20.9 us at tt, slower than the channel, because its loop pole follows a power law fitted on small
steps (Model records). `make records` sweeps it from 0 to 2.5 A at 200 points and over the rail
at each corner and writes Model records (doc/model_records.md), with the channel's nonlinearity
and line change from the same corner's run beside the model's.
