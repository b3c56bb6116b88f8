railsense overload: overload stress and recovery
.include ../ip/railsense.spice
* 9 V rail at every corner, the clamp's worst case (DR4)
Vrail rail0 0 9
Rsrc  rail0 rsp 20m
Rsh   rsp rsn 25m
* Load: 2.2 A, 4.4 A from 61 us, 10 A from 91 us, 2.2 A from 121 us
Iload rsn 0 PWL(0 2.2 60u 2.2 61u 4.4 90u 4.4 91u 10 120u 10 121u 2.2 200u 2.2)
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
echo "overload: transient to 200 us"
tran 20n 200u 0 10n
let vref = -99
meas tran vref avg v(out) from=55u to=60u
* Live check at 2.2 A before the overload (DR8)
let win = 1.1 * (0.05 + 0.2 * v(mmflag)[0])
if vref = -99
  echo "overload: the reference measure failed, no figure"
else
  if abs(vref - 1.1) gt win
    echo "overload: the channel does not run, $&vref V at 2.2 A, no figure"
  else
    * Recovery into 11 mV of the 2.2 A output
    * An output still outside the band at the end reads as the run's length.
    let dev = abs(v(out) - vref) - 0.011
    let tout = -99
    meas tran tout when dev=0 cross=last from=120u
    let endin = dev[length(dev) - 1] lt 0
    if tout = -99 or endin = 0
      let rec = 80
    else
      let rec = 1e6 * (tout - 120u)
    end
    if tout = -99 and endin = 1
      echo "overload: the output never left the band, not a recovery, no figure"
    else
      echo "recover_us = $&rec"
      set wr_singlescale
      set wr_vecnames
      wrdata overload_nodes.dat all
    end
  end
end
.endc
.end
