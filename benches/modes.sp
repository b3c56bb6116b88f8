railsense modes: power-up order and zero current
.include ../ip/railsense.spice
* Rail 0 -> 9 V at 1 us, every corner
Vrail rail0 0 PWL(0 0 1u 0 2u 9)
Rsrc  rail0 rsp 20m
Rsh   rsp rsn 25m
* Load: zero, reverse 0.2 A, zero, then 0.44 A from 101 us
Iload rsn 0 PWL(0 0 60u 0 61u -0.2 80u -0.2 81u 0 100u 0 101u 0.44 160u 0.44)
* VDD at 20 us, IBIAS at 21 us
Vvdd  vdd0 0 PWL(0 0 20u 0 21u {vdd})
Rvdd  vdd0 vdd 1
Ibias vdd ibias PWL(0 0 21u 0 22u 1u)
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
echo "modes: transient to 160 us"
tran 20n 160u 0 100n
let vend = -99
meas tran vend avg v(out) from=155u to=160u
* Live check at 0.44 A (DR8)
let win = 1.1 * (0.05 + 0.2 * v(mmflag)[0])
if vend = -99
  echo "modes: the final measure failed, no figure"
else
  if abs(vend - 0.22) gt win
    echo "modes: the channel does not run, $&vend V at 0.44 A, no figure"
  else
    echo "modes: measuring"
    * Zero-current output after the reverse current
    meas tran z1 avg v(out) from=90u to=100u
    * Limit cycle at zero current
    meas tran pp1 pp v(out) from=40u to=60u
    meas tran pp2 pp v(out) from=90u to=100u
    * Start-up from VDD and restart after the reverse current
    * Each lasts until the output stays within 11 mV of its target. One still outside at the end of
    * its window, or a VDD start-up that settles more than 50 mV from 0 V, reads as the window's length.
    meas tran z0 avg v(out) from=55u to=60u
    let d1 = abs(v(out) - z0) - 0.011
    let d2 = abs(v(out) - 0.22) - 0.011
    let t1 = -99
    let t2 = -99
    meas tran t1 when d1=0 cross=last from=20u to=60u
    meas tran t2 when d2=0 cross=last from=100u to=160u
    let in1 = abs(v(out)[length(time) - 1] - 0.22) lt 0.011
    meas tran e1 find d1 at=60u
    let s1 = 40
    if e1 lt 0 and abs(z0) lt 0.05
      let s1 = 0
      if t1 gt 0
        let s1 = 1e6 * (t1 - 20u)
      end
    end
    let s2 = 60
    if in1
      let s2 = 0
      if t2 gt 0
        let s2 = 1e6 * (t2 - 100u)
      end
    end
    let su = max(s1, s2)
    let zmv = 1000 * z1
    let ppmv = 1000 * max(pp1, pp2)
    echo "startup_us = $&su"
    echo "startup_vdd_us = $&s1"
    echo "startup_restart_us = $&s2"
    echo "out_zero_mv = $&zmv"
    echo "out_zero_pp_mv = $&ppmv"
    set wr_singlescale
    set wr_vecnames
    wrdata modes_nodes.dat all
  end
end
.endc
.end
