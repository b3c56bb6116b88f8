# railsense: review table

The project's record of the design review of the plan (design review, findings DR1 to DR8): for each,
the run or test that shows it closed, and its status now. Runs named "signoff run" are one `signoff run
signoff/railsense.toml` on the schematic over tt, ss_cold and ff_hot (README, Results); nothing is
drawn or extracted yet, so no finding is closed on layout.

| id | finding | run or test that shows it | status |
|---|---|---|---|
| DR1 | loop off after every rail ramp; start-up residual | ramp at every corner, -40 and 125 C; modes; kick current at the running point | partly: the ramp start-up is met at every corner (8.7..16.8 us, limit 25 us, signoff run); with the loop running at 0.44 A the kick node sits at 6..9 mV and MK1 puts 0.16 nA on D3 at ff_hot (25 pA channel + 131 pA drain junction), its dummy MKD 0.15 nA on G, 1e-14 A at tt (scratch transfer deck, 90..100 us, schematic), under the 0.5 nA limit; start-up with VDD after the rail misses 25 us (modes_startup, signoff/pending) |
| DR2 | VCASN from a 1.62 V supply at ss, -40 C | transfer at ss_cold | partly: VCASN comes from a replica fed from RSP (bias); the channel meets function at ss_cold, 0.42 % FS (signoff run); the VCASN margin is not printed yet |
| DR3 | VCASN density margin; mirror input is MN1's twin | transfer at ff_hot (nonlinearity) | partly: outmirror's MNI is MN1's twin (w=4 l=16 units, both leaves), V(iin) = V(m1) at 0.60..0.83 V over 0.44..2.2 A and the three corners (transfer deck, schematic); nonlinearity 0.062 % FS at ff_hot (signoff run); the 01v8 drains under VCASN exceed 1.8 V (vcasn_01v8_rating, signoff/pending) |
| DR4 | overload puts the rail across HP1/HP4's gates | overload bench | closed on the schematic: largest Vgs 2.32 V, Vds 8.08 V at 4.4 A and 10 A, recovery 6.4 us (overload, ff_hot worst, signoff run) |
| DR5 | output mirror current budget | power (VDD current at 2.2 A) | closed on the schematic: NMOS 4:1 then PMOS 1:9; power 0.200 mW at tt (signoff run); VDD 56.9 uA at 2.2 A (power bench, same run); it rises 12.0 uA from 1.1 to 2.2 A, 2.5 x the 4.9 uA rise of I4, so the mirror draws ~24.4 uA at 2.2 A against its 30 uA (inferred from that slope; the mirror's own current is not printed) |
| DR6 | buffer input range 0.11..0.55 V | transfer at every corner | closed on the schematic: function met at all three corners (signoff run) |
| DR7 | C_D3 >= 4 C_G; crossover below the RHP zero | loop_ac at 0.44 and 2.2 A, every corner, -40 and 125 C | closed on the schematic: eight HP1/HP4 gates on D3 against two on G; loop broken at D3 (sense split into sense_core and sense_hp), phase margin 70.8..72.5 deg, crossover 19..36 kHz at 0.44 A (loop_ac, signoff run; crossover from the tt runs); the zero's own frequency is not printed: the margin is of the whole simulated loop gain, zero included |
| DR8 | time figures could pass on a dead channel | each bench's live check; planted faults | closed for the benches: every deck carries a live check (read, not each run dead); transfer's was seen to print no figure with the HP3 fault (signoff run, faults), and the figure scripts' own checks have tests/cases; planted fault rk_short_length is caught by function_tt; hp3_source_on_va stops the channel and is a listed miss (signoff/pending) |
