railsense ripple: 100 mV p-p on VDD, then on the rail, at 100 kHz and 1 MHz
.include ../ip/railsense.spice
* Rail with its ripple, source impedance and exact shunt
* The ripple moves RSP and RSN together; the load current stays fixed.
Vrail rail0 0 {vrail}
Brail rail1 rail0 V = 0.05 * sin(2 * pi * 1e5 * (time - 130u)) * (time >= 130u) * (time < 190u)
+ + 0.05 * sin(2 * pi * 1e6 * (time - 190u)) * (time >= 190u) * (time < 210u)
Rsrc  rail1 rsp 20m
Rsh   rsp rsn 25m
Iload rsn 0 dc 0.44
* VDD with its ripple: 100 kHz 40..100 us, 1 MHz 100..120 us, whole periods each
Vvdd  vdd0 0 {vdd}
Bvdd  vdd1 vdd0 V = 0.05 * sin(2 * pi * 1e5 * (time - 40u)) * (time >= 40u) * (time < 100u)
+ + 0.05 * sin(2 * pi * 1e6 * (time - 100u)) * (time >= 100u) * (time < 120u)
Rvdd  vdd1 vdd 1
Ibias vdd ibias 1u
Rib   ibias 0 50meg
Cib   ibias 0 1p
Xdut  rsp rsn out ibias vdd 0 railsense
Cout  out 0 2p
* Mismatch flag
Vmm   mmflag 0 {MC_MM_SWITCH}
.save v(out) v(mmflag)
.control
set num_threads=1
* Plots: tran1 at 0.44 A, tran2 at 2.2 A
foreach il 0.44 2.2
  echo "ripple: load $il A"
  alter iload dc = $il
  tran 5n 210u 0 10n
  * Windows of whole periods, each after two periods (100 kHz) or ten (1 MHz) of the ripple
  let m0 = -99
  let pv1 = -99
  let pv2 = -99
  let pr1 = -99
  let pr2 = -99
  let av1 = -99
  let av2 = -99
  let ar1 = -99
  let ar2 = -99
  meas tran m0 avg v(out) from=30u to=40u
  meas tran pv1 pp v(out) from=60u to=100u
  meas tran av1 avg v(out) from=60u to=100u
  meas tran pv2 pp v(out) from=110u to=120u
  meas tran av2 avg v(out) from=110u to=120u
  meas tran pr1 pp v(out) from=150u to=190u
  meas tran ar1 avg v(out) from=150u to=190u
  meas tran pr2 pp v(out) from=200u to=210u
  meas tran ar2 avg v(out) from=200u to=210u
  let win = 1.1 * (0.05 + 0.2 * v(mmflag)[0])
  let ok = 1
  if m0 = -99 or pv1 = -99 or pv2 = -99 or pr1 = -99 or pr2 = -99
    echo "ripple: a measure failed at $il A"
    let ok = 0
  else
    if av1 = -99 or av2 = -99 or ar1 = -99 or ar2 = -99
      echo "ripple: a measure failed at $il A"
      let ok = 0
    else
      if abs(m0 - 0.5 * $il) gt win
        echo "ripple: the channel does not run, $&m0 V at $il A"
        let ok = 0
      end
    end
  end
  * Peak to peak and mean shift in mV
  let pp = vector(4)
  let pp[0] = 1000 * pv1
  let pp[1] = 1000 * pv2
  let pp[2] = 1000 * pr1
  let pp[3] = 1000 * pr2
  let sh = vector(4)
  let sh[0] = 1000 * (av1 - m0)
  let sh[1] = 1000 * (av2 - m0)
  let sh[2] = 1000 * (ar1 - m0)
  let sh[3] = 1000 * (ar2 - m0)
  echo "ripple: at $il A, p-p $&pp mV, mean shift $&sh mV (VDD 100k, VDD 1M, rail 100k, rail 1M)"
end
if tran1.ok = 0 or tran2.ok = 0
  echo "ripple: no figure"
  quit
end
* The worse of the two loads; the shift with its sign
let k = 0
while k lt 4
  let p1 = tran1.pp[k]
  let p2 = tran2.pp[k]
  let s1 = tran1.sh[k]
  let s2 = tran2.sh[k]
  let pw = p1
  if p2 gt p1
    let pw = p2
  end
  let sw = s1
  if abs(s2) gt abs(s1)
    let sw = s2
  end
  if k = 0
    set nm = "vdd_100k"
  end
  if k = 1
    set nm = "vdd_1m"
  end
  if k = 2
    set nm = "rail_100k"
  end
  if k = 3
    set nm = "rail_1m"
  end
  echo pp_{$nm}_mv = $&pw
  echo shift_{$nm}_mv = $&sw
  let k = k + 1
end
.endc
.end
