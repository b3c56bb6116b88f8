railsense ramp: rail 0 -> 9 V in 1 us with VDD and IBIAS up; loads 20.45 and 4.09 Ohm (0.44 and 2.2 A at 9 V)
.include ../ip/railsense.spice

* Ramp the rail at 2 us
* The ramp is 0 -> 9 V at every corner, so the source ignores {vrail}.
Vrail rail0 0 PWL(0 0 2u 0 3u 9)
Rsrc  rail0 rsp 20m
Rsh   rsp rsn 25m

* Load the rail with a resistor
* Its current follows the rail up during the ramp. The loop below alters it to 4.09 Ohm.
Rload rsn 0 20.45

* Supply the buffer and bias pin
Vvdd  vdd0 0 {vdd}
Rvdd  vdd0 vdd 1
Ibias vdd ibias 1u
Rib   ibias 0 50meg
Cib   ibias 0 1p

* Drive the ADC's sampling capacitor
Xdut  rsp rsn out ibias vdd 0 railsense
Cout  out 0 2p

* Flag a mismatch sample
Vmm   mmflag 0 {MC_MM_SWITCH}

* Save every node voltage
* stress_figures.py looks up the g5v0d10v5 terminals after the run, so no node may be left out.
.save allv

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Run both loads
foreach rl 20.45 4.09
  alter rload = $rl
  set stem = ramp_lo
  if $rl lt 10
    set stem = ramp_hi
  end
  tran 20n 62u 0 10n

  * Check the channel runs
  * The window is 5 % FS of 0.5 V/A x I, widened to 25 % FS in a mismatch sample. A dead channel
  * writes no file, so the post scripts print no figure.
  let win = 1.1 * (0.05 + 0.2 * v(mmflag)[0])
  let vend = -99
  let rsnend = -99
  meas tran vend avg v(out) from=61u to=62u
  meas tran rsnend avg v(rsn) from=61u to=62u
  if vend = -99 or rsnend = -99
    echo "ramp: a final-value measure failed in $stem, no figure"
  else
    let ideal = 0.5 * rsnend / @rload[resistance]
    if abs(vend - ideal) gt win
      echo "ramp: the channel does not run in $stem, $&vend V against $&ideal V, no figure"
    else

      * Write the waves and the ramp's timing
      wrdata {$stem}.dat v(out)
      wrdata {$stem}_nodes.dat all
      echo "t_event = 2e-6" > {$stem}.meta
      echo "v_before_ideal = 0" >> {$stem}.meta
      echo "v_after_ideal = $&ideal" >> {$stem}.meta
    end
  end
end
.endc
.end
