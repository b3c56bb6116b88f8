railsense railsweep: rail line change and stress
.include ../ip/railsense.spice
* Rail 4.5 -> 9 V in 200 us at every corner, after 50 us at 4.5 V
Vrail rail0 0 PWL(0 4.5 50u 4.5 250u 9 270u 9)
Rsrc  rail0 rsp 20m
Rsh   rsp rsn 25m
Iload rsn 0 1.1
* Supply and bias
Vvdd  vdd0 0 {vdd}
Rvdd  vdd0 vdd 1
Ibias vdd ibias 1u
Rib   ibias 0 50meg
Cib   ibias 0 1p
Xdut  rsp rsn out ibias vdd 0 railsense
Cout  out 0 2p
* Mismatch flag
Vmm   mmflag 0 {MC_MM_SWITCH}
* Every node voltage, for stress_figures.py
.save allv
.control
set num_threads=1
echo "railsweep: transient to 270 us"
tran 100n 270u
let v45 = -99
let v90 = -99
meas tran v45 avg v(out) from=45u to=50u
meas tran v90 avg v(out) from=265u to=270u
* Live check at 4.5 V and 1.1 A (DR8)
let win = 1.1 * (0.05 + 0.2 * v(mmflag)[0])
if v45 = -99 or v90 = -99
  echo "railsweep: a level measure failed, no figure"
else
  if abs(v45 - 0.55) gt win
    echo "railsweep: the channel does not run, $&v45 V at 1.1 A, no figure"
  else
    let dv = 1000 * abs(v90 - v45)
    echo "vout_change_mv = $&dv"
    set wr_singlescale
    set wr_vecnames
    wrdata sweep_nodes.dat all
  end
end
.endc
.end
