# railsense

A high-side current monitor IP on SKY130: an external 25 mOhm shunt on a 4.5..9 V transmitter rail,
0.44..2.2 A, read out at 0.5 V/A (0.22..1.1 V) into a 1.8 V ADC's 2 pF, -40..125 C. The technique is a
gate-protected replica-resistor sense loop: HP2/HP3 hold Va = RSN across a 2.5 kOhm res_high_po replica
of the shunt (K = 1e5), HV cascodes take the rail drop, and a ten-unit res_high_po load with a
gain-of-2 buffer gives the output.

```
 rail --20m-- RSP --[ shunt 25 mOhm ]-- RSN -- load
               |R_K (rarray, 4 units)   |
              Va (Kelvin sense, force) -- sense (sense_core: HP2/HP3, HN1..HN4, MN1..MN3, clamp, kick;
                                                 sense_hp: HP1, HP4) -- I4
                                                     |
              outmirror (4:1, 1:9) --> VLOAD on R_L = 10 R_K (rarray) --> buffer (x2) --> OUT, 2 pF
              bias: IBIAS 1 uA -> VCASN (from RSP), vbp, vsu, cascode biases
```

The sense stage and the array are drawn (layout/core.py, klayout.db) and every channel bench simulates
their extracted netlists; the output mirror, bias and buffer are on their schematics.

![The drawn core](doc/layout_core.png)

## Results

From one `signoff run` of each configuration: signoff/railsense.toml over its corners tt (1.8 V, 27 C,
rail 6.75 V), ss_cold (ss, high R and C, 1.62 V, -40 C, rail 4.5 V) and ff_hot (ff, low R and C,
1.98 V, 125 C, rail 9 V), with sense_core, sense_hp and rarray extracted and the rest schematic;
signoff/sense.toml and signoff/rarray.toml on the extracted stage and array alone. Rows that name -40
and 125 C ran at both at each corner. "Worst" is the worst corner's figure.

| figure | limit | worst (where) | run and view |
|---|---|---|---|
| worst error, 0.44..2.2 A | 2.0 % FS (tt), 3.0 % FS | 0.297 % FS (ss_cold), 0.055 % FS at tt | transfer, extracted core |
| gain error | +-2 % | -0.469 % (ss_cold) | transfer, extracted core |
| nonlinearity | 0.5 % FS | 0.063 % FS (ss_cold) | transfer, extracted core |
| offset at the shunt, 3 sigma of 30 samples | 4.5 mV | 2.75 mV (tt) | transfer, tt, extracted core |
| line change 4.5 -> 9 V at 1.1 A | 11 mV | 1.29 mV (ff_hot) | railsweep, extracted core |
| largest HV Vgs / Vds, rail sweep | 5.0 / 10.0 V | 1.97 / 8.24 V | railsweep, extracted core |
| largest HV Vgs / Vds, 1 us rail ramp | 5.0 / 10.0 V | 1.98 / 8.92 V | ramp, extracted core |
| start-up after the ramp | 25 us | 21.5 us (ss_cold, 125 C) | ramp, extracted core |
| settling 0.44 -> 2.2 A | 10 us | 9.15 us (ss_cold, 125 C) | step, extracted core |
| power, 9 V rail, 1.1 A | 1.0 mW | 0.200 mW (tt) | power, extracted core |
| buffer phase margin | 60 deg | 65.8 deg (ff_hot, 125 C) | buffer_ac, schematic |
| Va=Vb loop phase margin, 0.44 and 2.2 A | 45 deg | 71.4 deg (ff_hot, -40 C) | loop_ac, extracted core |
| sense stage alone, gain (sense_gain) | +-2 % | 0.072 % (ff_hot) | sense_dc, extracted |
| array alone, R_L / R_K (rarray_ratio) | +-2 % | -0.002 % (ss_cold) | rarray_dc, extracted |
| model against the channel | 0.5 % | no model yet | pending |

Project rows (not locked):

| figure | limit | worst (where) | run and view |
|---|---|---|---|
| largest 01v8 Vgs / Vds, sweep, ramp, overload, modes | 1.98 / 1.98 V | 1.45 / 1.979 V | extracted core |
| overload Vgs / Vds, recovery | 5.0 / 10.0 V, 20 us | 2.79 / 8.05 V, 10.9 us | overload, extracted core |
| down step 2.2 -> 0.44 A | 20 us | 19.4 us (ss_cold, 125 C) | step, extracted core |
| gain spread, 3 sigma of 30 samples | 1.4 % | 1.47 %, not met | transfer, tt, extracted core |
| start-up with VDD after the rail | 25 us | 56.7 us (ff_hot), not met | modes, extracted core |
| output at zero current | 50 mV | 36.0 mV (tt) | modes, extracted core |
| zero-current peak-to-peak | 11 mV | 37.9 mV (ff_hot), not met | modes, extracted core |
| R_L / R_K budget, its sigma over 30 samples | 0.1 %, 0.2 % | -0.002 %, 0.153 % | rarray_dc, extracted |

What is not met stands in signoff/pending with its reason; doc/failures.md holds the attempts and the
crossings of the ranges; doc/design_review.rst the review findings and the runs that close them.

## Status

Work in progress; nothing is signed off. signoff/sense.toml and signoff/rarray.toml read SIGNOFF
PASS (zero DRC errors in the kit's KLayout deck and Magic's full rules, LVS match, their rows met on
the extracted netlists). signoff/railsense.toml reads SIGNOFF OPEN: every failing item is on
signoff/pending, which CI prints. The Verilog-A model and the datasheet are not built yet.

## Tools

The project needs `signoff` (its sign-off command, installed on the machine), ngspice, Magic, Netgen
and KLayout with its Python module (klayout.db). The last line of `signoff run` is the verdict; only
SIGNOFF PASS is signed off.

## Commands

    make sim     # the channel at typical: draws the core, then the transfer bench at tt
    make test    # what CI runs: the figure scripts' tests, then signoff run on every configuration

Both install the Python packages they import (numpy, pytest, klayout) when missing and draw the core
into build/gds first. `make layout-plots` redraws the PNGs of the drawn leaves in doc/.
