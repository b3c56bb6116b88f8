railsense modes (project): rail first, VDD and IBIAS after it; zero, reverse and zero current, then 0.44 A
.include ../ip/railsense.spice
* Rail 0 -> 9 V in 1 us at 1 us (the bench's order of arrival, every corner), not {vrail}.
Vrail rail0 0 PWL(0 0 1u 0 2u 9)
Rsrc  rail0 rsp 20m
Rsh   rsp rsn 25m
* Load: zero to 60 us, reverse 0.2 A (into RSN) 61..80 us, zero 81..100 us, 0.44 A from 101 us.
Iload rsn 0 PWL(0 0 60u 0 61u -0.2 80u -0.2 81u 0 100u 0 101u 0.44 160u 0.44)
* VDD 0 -> {vdd} in 1 us at 20 us; IBIAS 0 -> 1 uA in 1 us at 21 us (50 MOhm || 1 pF at the pin).
Vvdd  vdd0 0 PWL(0 0 20u 0 21u {vdd})
Rvdd  vdd0 vdd 1
Ibias vdd ibias PWL(0 0 21u 0 22u 1u)
Rib   ibias 0 50meg
Cib   ibias 0 1p
Xdut  rsp rsn out ibias vdd 0 railsense
Cout  out 0 2p
* 1 in a mismatch sample, else 0: the live window depends on it.
Vmm   mmflag 0 {MC_MM_SWITCH}
* Every node voltage (no currents): stress_figures.py finds the devices' terminals after the run.
.save allv
.control
set num_threads=1
tran 20n 160u 0 100n
let vend = -99
meas tran vend avg v(out) from=155u to=160u
* Live check at 0.44 A, the end of the run: within 5 % FS of 0.22 V (25 % FS in a mismatch sample), DR8.
let win = 1.1 * (0.05 + 0.2 * v(mmflag)[0])
if vend = -99
  echo "modes: the final measure failed, no figure"
else
  if abs(vend - 0.22) gt win
    echo "modes: the channel does not run, $&vend V at 0.44 A, no figure"
  else
    * out_zero_mv: the output at zero current, the mean over 90..100 us (after the reverse current).
    meas tran z1 avg v(out) from=90u to=100u
    * out_zero_pp_mv: a limit cycle at zero current, the worse peak-to-peak of 40..60 us and 90..100 us.
    meas tran pp1 pp v(out) from=40u to=60u
    meas tran pp2 pp v(out) from=90u to=100u
    * startup_us: the worse of two start-ups, each until the output stays within 1 % FS (11 mV) of
    * 0.5 V/A x I, a target from outside the run (DR8); the last time it leaves the band. One still
    * outside at the end of its window reads as the window's length.
    *   startup_vdd_us:     from VDD arriving (20 us) at zero current until it stays within 1 % FS of its
    *                       value at 55..60 us, window to 60 us; that value more than 50 mV (the out_zero
    *                       row) from 0 V reads as the window's length.
    *   startup_restart_us: from the 0.44 A step (100 us) after the reverse current, target 0.22 V, to 160 us.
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
