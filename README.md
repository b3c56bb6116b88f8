# railsense

A high-side current monitor IP on SKY130. It reads 0.44..2.2 A through an external 25 mOhm shunt
on a 4.5..9 V transmitter rail and gives a 1.8 V ADC 0.5 V/A (0.22..1.1 V into 2 pF) from -40 to
125 C. A gate-protected replica-resistor loop holds Va at RSN across a 2.5 kOhm res_high_po
replica of the shunt (K = 1e5), HV cascodes take the rail drop, and a ten-unit res_high_po load
with a gain-of-2 buffer gives the output.

```
 rail --20m-- RSP --[ shunt 25 mOhm ]-- RSN -- load
               |R_K (rarray, 4 units)   |
              Va (Kelvin sense, force) -- core (sense_core: HP2/HP3, HN1..HN4, MN1..MN3, clamp, kick,
                                                 sense_hp: HP1, HP4) -- I4
                                                     |
              outmirror (4:1, 1:9) --> VLOAD on R_L = 10 R_K (rarray) --> buffer (x2) --> OUT, 2 pF
              bias: IBIAS 1 uA -> VCASN (from RSP), vbp, vsu, cascode biases
```

## Results

The figures come from one `signoff run` of each configuration. signoff/railsense.toml runs the
corners tt (1.8 V, 27 C, rail 6.75 V), ss_cold (ss, high R and C, 1.62 V, -40 C, rail 4.5 V) and
ff_hot (ff, low R and C, 1.98 V, 125 C, rail 9 V). "Extracted core" means the drawn floor plan
(sense_core, sense_hp, rarray and the routes between them, 209.2 x 105.6 um) extracted as one cell,
and the output mirror, bias and buffer from their schematics. The extraction holds capacitance and
the drawn routes' resistance: every route between the leaves that carries current is drawn as the
kit's metal resistor, which the extraction keeps and LVS compares with ip/core.spice. The paths
inside each leaf hold no resistance in any channel run, so the leaves' own runs hold their effect on
the gain from the drawn geometry (layout/paths.py, `make paths`). signoff/core.toml checks the floor
plan alone, and signoff/sense.toml and signoff/rarray.toml the stage and the array. Rows that name
-40 and 125 C ran at both at each corner, and "worst" is the worst corner's figure.

| figure | limit | worst (where) | run | view |
|---|---|---|---|---|
| worst error, 0.44..2.2 A | 2.0 % FS (tt), 3.0 % FS | 0.329 % FS (ss_cold), 0.029 % FS at tt | transfer | extracted core |
| gain error | +-2 % | -0.481 % (ss_cold) | transfer | extracted core |
| nonlinearity | 0.5 % FS | 0.062 % FS (ss_cold) | transfer | extracted core |
| offset at the shunt, 3 sigma of 30 samples | 4.5 mV | 2.84 mV (tt) | transfer | extracted core |
| line change 4.5 -> 9 V at 1.1 A | 11 mV | 1.29 mV (ff_hot) | railsweep | extracted core |
| largest HV Vgs / Vds, rail sweep | 5.0 / 10.0 V | 1.97 / 8.24 V | railsweep | extracted core |
| largest HV Vgs / Vds, 1 us rail ramp | 5.0 / 10.0 V | 1.98 / 8.92 V | ramp | extracted core |
| start-up after the ramp | 25 us | 21.2 us (ss_cold, 125 C) | ramp | extracted core |
| settling 0.44 -> 2.2 A | 10 us | 8.91 us (ss_cold, 125 C) | step | extracted core |
| power, 9 V rail, 1.1 A | 1.0 mW | 0.273 mW (tt) | power | extracted core |
| buffer phase margin | 60 deg | 65.2 deg (ff_hot, 125 C) | buffer_ac | schematic |
| Va=Vb loop phase margin, 0.44 and 2.2 A | 45 deg | 71.2 deg (ff_hot, -40 C) | loop_ac | extracted core |
| sense stage alone, gain (sense_gain) | +-2 % | +0.078 % (ff_hot) | sense_dc | extracted |
| the core alone, voltage across R_L per ampere (core_gain) | +-2 % | -0.442 % (ss_cold) | core_dc | core extracted as one cell |
| array alone, R_L / R_K (rarray_ratio) | +-2 % | -0.002 % (ss_cold) | rarray_dc | extracted |
| model against the channel, gain at 1.1 A (model_gain) | +-0.5 % | -0.049 % (ff_hot) | model | model, fitted from extracted core blocks |

Project rows (not locked):

| figure | limit | worst (where) | run | view |
|---|---|---|---|---|
| largest 01v8 Vgs / Vds, sweep, ramp, overload, modes | 1.98 / 1.98 V | 1.88 / 1.977 V | railsweep, ramp, overload, modes | extracted core |
| largest 01v8 Vds at VDD 1.98 V and -40 C, overload / ramp | 1.98 V | 1.957 / 1.976 V | overload, ramp | extracted core |
| overload Vgs / Vds, recovery | 5.0 / 10.0 V, 20 us | 2.79 / 8.05 V, 10.3 us | overload | extracted core |
| down step 2.2 -> 0.44 A | 20 us | 19.1 us (ss_cold, 125 C) | step | extracted core |
| gain spread, 3 sigma of 30 samples | 1.4 % | 1.007 % (tt) | transfer | extracted core |
| start-up with VDD after the rail | 25 us | 56.4 us (ff_hot), not met | modes | extracted core |
| output at zero current | 50 mV | 36.8 mV (tt) | modes | extracted core |
| zero-current peak-to-peak | 11 mV | 41.5 mV (ff_hot), not met | modes | extracted core |
| R_L / R_K budget, its sigma over 30 samples | 0.1 %, 0.2 % | -0.002 %, 0.153 % | rarray_dc | extracted |
| R_L's foot, drawn path (foot_ohm) | 2.5 Ohm | 1.10 Ohm | paths | drawn geometry |
| current paths that need li1 or a tap, rarray / sense_core / sense_hp | 0 | 0 / 0 / 0 | paths | drawn geometry |
| gain change of the paths inside the leaves, rarray / sense_core | +-0.05 % | -0.002 / -0.004 % | paths | drawn geometry |
| metal over matched devices, largest difference in a set: HP2/HP3, MN1:MN2:MN3, HP1/HP4, R_K/R_L | 1 % | 0.18, 0.13, 0.63, 0.15 % | cover | drawn geometry |
| the floor plan's own metal over any gate or resistor body, core / core_open | 0 um2 | 0 / 0 um2 | cover | drawn geometry |
| the model's own gain against 0.5 V/A (model_own_gain) | +-2 % | -0.408 % (ss_cold) | model | model, fitted from extracted core blocks |
| model against the channel, output at 1.1 A (model_out) | +-1 mV | -0.034 mV (ss_cold) | model | model and extracted core |
| model against the channel, line change 4.5 -> 9 V (model_line) | +-1 mV | +0.0014 mV (ss_cold) | model | model and extracted core |
| model against the channel, bow over nine currents (model_bow) | 0.05 % FS | 0.022 % FS (ff_hot) | model | model and extracted core |
| the ADC's sample after a 500 ns window, from 0 V / from 1.8 V (kick_up, kick_down) | +-1 mV | -0.044 / -0.013 mV (ss_cold) | adc_kick | extracted core |
| OUT ripple for 100 mV p-p on VDD, 100 kHz / 1 MHz | 5 mV p-p | 4.88 / 13.6 mV (ss_cold), 1 MHz not met | ripple | extracted core |
| OUT ripple for 100 mV p-p on the rail, 100 kHz / 1 MHz | 5 mV p-p | 13.7 (ff_hot) / 5.96 mV (ss_cold), not met | ripple | extracted core |
| mean OUT shift under that ripple, VDD / rail | +-0.1 mV | +0.029 / +0.106 mV, rail not met | ripple | extracted core |
| buffer phase margin at 0.3 / 2.3 pF | 60 deg | 69.9 / 64.4 deg (ff_hot, 125 C) | buffer_ac | schematic |
| buffer closed-loop pole at 0.3 / 2 / 2.3 pF | 2.3 MHz | 2.73 / 2.97 / 3.01 MHz (ss_cold, 125 C) | buffer_ac | schematic |
| buffer open-loop gain | 80 dB | 70.2 dB (ff_hot, 125 C), not met | buffer_ac | schematic |

The mismatch rows draw a fixed seed for each device in netlist order, so a netlist with other
devices draws differently. The gain spread read 1.466 % before the buffer's output clamp, the split
start-up feed and the output mirror's hold capacitor were added, 1.139 % after, 1.105 % with the
core extracted as one cell and 1.007 % with the faster buffer (the offset 2.50, 2.82 and then
2.84 mV). A 30-sample estimate of a sigma is
itself uncertain by about 13 % (one sigma), so the gain spread row is met but not by a wide margin.

## Commands

    make sim     # the channel at typical: draws the core, then runs the transfer bench at tt
    make test    # what CI runs: the scripts' tests, then signoff run on every configuration

CI runs `make test` on every landing and then prints signoff/pending. It fails on a failing test
or on a configuration that reads SIGNOFF FAIL or SIGNOFF ERROR. `make model` compiles the
Verilog-A model, `make records` writes the long sweeps through it into doc/model_records.md,
`make plots` redraws the datasheet's curves and `make layout-plots` the layout PNGs in doc/.
`make paths` prints the resistance of every current path inside the leaves from the drawn geometry
(about a minute); the leaves' signoff runs call the same solver for their rows.

## Signoff

The last line of `signoff run` is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means every failing item is listed in signoff/pending, which CI prints. signoff/core.toml,
signoff/sense.toml and signoff/rarray.toml read SIGNOFF PASS (zero DRC errors in the kit's KLayout
deck and in Magic's full rules, LVS match, their rows met on the extracted netlists, their planted
faults caught). signoff/railsense.toml reads SIGNOFF OPEN, and these items are open:

- start-up with VDD after the rail, 56.4 us against 25 us
- the peak-to-peak output at zero current, 41.5 mV against 11 mV
- OUT ripple for 100 mV p-p on the rail, 13.7 mV p-p at 100 kHz and 5.96 mV at 1 MHz against 5 mV,
  and its mean shift at 1 MHz, 0.106 mV against 0.1 mV; the runs point to splitting the rail drop
  of HP1 and HP4 over two devices, a change to the architecture
- OUT ripple for 100 mV p-p on VDD at 1 MHz at ss_cold, 13.6 mV p-p against 5 mV, where the output
  mirror's cascode has no room
- the buffer's open-loop gain, 70.2 dB against its 80 dB budget
- the planted fault hp3_source_on_va, a listed miss in the channel that LVS catches in
  signoff/sense.toml
- the planted layout fault foot_on_li1, a listed miss in the channel (the extraction holds no
  resistance inside a leaf) that foot_ohm catches in signoff/rarray.toml
- the planted layout fault rl_stacks_over_ring, a listed miss in the channel (the short kills the
  output, so the transfer bench's live check prints no figure, which is no catch) that LVS catches
  in signoff/core.toml
- Magic's resistance extraction, which crashes on the core and on rarray alone (a `tool:` row);
  the core is extracted with capacitance and its routes drawn as the kit's metal resistors
- the diffusion and poly fill blocks, which Magic's sky130 tech reads as obstructions that remove
  the devices under them (a `tool:` row); the metal fill blocks are drawn

The output mirror, bias and buffer are not drawn yet.

## Documents

The [datasheet](doc/datasheet.md) covers pins, ratings, every figure with its run, the theory of
operation, the blocks and the application notes. [Design failures](doc/failures.md) holds each
failure with its cause and fix, and [Design review](doc/design_review.rst) the review findings
and the runs that close them.

## Tools

The project needs `signoff` (its sign-off command, installed on the machine), ngspice, Magic,
Netgen, KLayout with its Python module (klayout.db) and OpenVAF for the Verilog-A model. `make`
installs the Python packages the scripts import (numpy, scipy, pytest and klayout, and matplotlib
for `make plots`) when they are missing, and draws the core into build/gds first. The path
resistances (layout/paths.py) run in python3 with klayout, numpy and scipy.
