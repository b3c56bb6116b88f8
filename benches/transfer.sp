railsense transfer: shunt to output transfer
.include ../ip/railsense.spice
* Rail, shunt and load
Vrail rail0 0 {vrail}
Rsrc  rail0 rsp 20m
Rsh   rsp rsn 25m
* Staircase 0.44 -> 2.2 A in 0.22 A steps, first dwell 100 us for start-up
Iload rsn 0 PWL(0 0.44 100u 0.44 101u 0.66 151u 0.66 152u 0.88 202u 0.88 203u 1.10 253u 1.10 254u 1.32
+ 304u 1.32 305u 1.54 355u 1.54 356u 1.76 406u 1.76 407u 1.98 457u 1.98 458u 2.2 508u 2.2)
* Supply and bias
Vvdd  vdd0 0 {vdd}
Rvdd  vdd0 vdd 1
Ibias vdd ibias 1u
Rib   ibias 0 50meg
Cib   ibias 0 1p
Xdut  rsp rsn out ibias vdd 0 railsense
* ADC sampling capacitor
Cout  out 0 2p
* Mismatch flag, set by the kit's _mm section
Vmm   mmflag 0 {MC_MM_SWITCH}
.save v(out) v(mmflag)
.control
set num_threads=1
echo "transfer: running the staircase"
tran 100n 508u
* Average the last 5 us of each level
let vout_v = vector(9)
let k = 0
while k lt 9
  let t2 = 100u + 51u * k
  let t1 = t2 - 5u
  let vk = -99
  meas tran vk avg v(out) from=$&t1 to=$&t2
  if vk = -99
    echo "transfer: no output level at step $&k; no figure"
    quit
  end
  let vout_v[k] = vk
  let k = k + 1
end
let mmv = v(mmflag)[0]
* Write the table for transfer_figures.py, which does the live check (DR8)
echo "transfer: writing transfer.dat"
setplot new
let i_a = 0.44 + 0.22 * vector(9)
let vout_v = tran1.vout_v
let mm = 0 * vector(9) + tran1.mmv
setscale i_a
set wr_singlescale
set wr_vecnames
wrdata transfer.dat i_a vout_v mm
.endc
.end
