railsense loop_ac: sense loop gain
.include ../ip/railsense.spice
* Channel with the loop broken at D3
* Every path of the loop passes D3, so inject there. A break in the Va net gave no crossover, because
* Va is both the loop's input at HP2 and its output at HP1/HP4.
Vrail rail0 0 {vrail}
Rsrc  rail0 rsp 20m
Rsh   rsp rsn 25m
Iload rsn 0 dc 0.44
Vvdd  vdd0 0 {vdd}
Rvdd  vdd0 vdd 1
Ibias vdd ibias 1u
Rib   ibias 0 50meg
Cib   ibias 0 1p
Xcore   rsp rsn iout vload 0 vcasn vsu vaw 0 d3x d3y core_open
Vi      d3y d3x dc 0 ac 1
Ii      0 d3x dc 0 ac 0
Xwells  vaw vcasn 0 core_wells
Xmirror iout vload vcasp vcasn_lv vdd 0 outmirror
Xbias   ibias rsp vcasn vsu vbp vcasp vcasn_lv vdd 0 bias
Xbuffer vload out vbp vdd 0 buffer
Cout  out 0 2p
* Closed reference channel, VDD shared
* The broken loop must sit at the reference's operating point, which the live check compares.
Vrailr railr0 0 {vrail}
Rsrcr  railr0 rspr 20m
Rshr   rspr rsnr 25m
Iloadr rsnr 0 dc 0.44
Ibiasr vdd ibiasr 1u
Ribr   ibiasr 0 50meg
Cibr   ibiasr 0 1p
Xref   rspr rsnr outr ibiasr vdd 0 railsense
Coutr  outr 0 2p
* Mismatch flag
Vmm   mmflag 0 {MC_MM_SWITCH}
.save v(d3x) v(d3y) i(vi) v(out) v(outr) v(mmflag)
.control
set num_threads=1
* Each load: op, voltage and current injection
* Plots: op1 ac1 ac2 at 0.44 A, op2 ac3 ac4 at 2.2 A
foreach il 0.44 2.2
  echo "loop_ac: load $il A"
  alter iload dc = $il
  alter iloadr dc = $il
  alter Vi acmag = 1
  alter Ii acmag = 0
  op
  let vo = v(out)
  let win = 1.1 * (0.05 + 0.2 * v(mmflag))
  * A mismatch sample draws the reference's own mismatch, so there it only has to agree within the window.
  let tol = 1m + win * v(mmflag)
  let ok = abs(vo - 0.5 * $il) lt win and abs(vo - v(outr)) lt tol
  ac dec 40 10 100meg
  let tv = -v(d3x) / v(d3y)
  alter Vi acmag = 0
  alter Ii acmag = 1
  ac dec 40 10 100meg
  let iy = -i(vi)
  let ti = -(iy - 1) / iy
  if $il lt 1
    let t = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
  else
    let t = (ac3.tv * ti - 1) / (ac3.tv + ti + 2)
  end
  let tdb = db(t)
  let tph = 180 / pi * cph(t)
  let ugf = -99
  let pmx = -99
  meas ac ugf when tdb=0 fall=1
  if ugf gt 0
    meas ac phu find tph at=ugf
    let pmx = 180 + phu
  end
end
* Live check (DR8) and crossover at both loads
if ac2.pmx = -99 or ac4.pmx = -99
  echo "loop_ac: a loop gain never crosses 0 dB, no figure"
else
  if op1.ok = 0 or op2.ok = 0
    echo "loop_ac: the channel does not run at its operating point, no figure"
  else
    let pm = min(ac2.pmx, ac4.pmx)
    let pm044 = ac2.pmx
    let pm220 = ac4.pmx
    let ugf044 = ac2.ugf
    let ugf220 = ac4.ugf
    echo "pm_deg = $&pm"
    echo "pm_044_deg = $&pm044"
    echo "pm_220_deg = $&pm220"
    echo "ugf_044_hz = $&ugf044"
    echo "ugf_220_hz = $&ugf220"
  end
end
.endc
.end
