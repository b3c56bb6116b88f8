railsense power: channel supply currents
.include ../ip/railsense.spice
* 9 V rail for the row
Vrail rail0 0 9
Rsrc  rail0 rsp 20m
Rsh   rsp rsn 25m
* Load: 1.1 A, then 2.2 A from 101 us (DR5)
Iload rsn 0 PWL(0 1.1 100u 1.1 101u 2.2 200u 2.2)
* Meters at the IP's rail pins, outside the load current
Vmp   rsp rsp_ip 0
Vmn   rsn rsn_ip 0
* Supply and bias, IBIAS counted as VDD power
Vvdd  vdd0 0 {vdd}
Rvdd  vdd0 vdd 1
Ibias vdd ibias 1u
Rib   ibias 0 50meg
Cib   ibias 0 1p
Xdut  rsp_ip rsn_ip out ibias vdd 0 railsense
Cout  out 0 2p
* Mismatch flag
Vmm   mmflag 0 {MC_MM_SWITCH}
.save v(out) v(rsp) v(vdd0) i(vmp) i(vmn) i(vvdd) v(mmflag)
.control
set num_threads=1
echo "power: transient to 200 us"
tran 100n 200u
* Average the last 20 us of each level
let chk = -99
let vo11 = -99
let vo22 = -99
meas tran vo11 avg v(out) from=80u to=100u
meas tran vo22 avg v(out) from=180u to=200u
meas tran irail avg i(vmp) from=80u to=100u
meas tran irsn avg i(vmn) from=80u to=100u
meas tran vrsp avg v(rsp) from=80u to=100u
meas tran ivdd avg i(vvdd) from=80u to=100u
meas tran ivdd22 avg i(vvdd) from=180u to=200u
* Live check at 1.1 and 2.2 A (DR8)
let win = 1.1 * (0.05 + 0.2 * v(mmflag)[0])
if vo11 = -99 or vo22 = -99
  echo "power: an output measure failed, no figure"
else
  if abs(vo11 - 0.55) gt win or abs(vo22 - 1.1) gt win
    echo "power: the channel does not run, $&vo11 V at 1.1 A, $&vo22 V at 2.2 A, no figure"
  else
    * A supplying source's current is negative
    let rail_a = irail + irsn
    let vdd_a = -ivdd
    let p = 1000 * (rail_a * vrsp + vdd_a * v(vdd0)[0])
    let rail_ua = 1e6 * rail_a
    let vdd_ua = 1e6 * vdd_a
    let vdd220 = -1e6 * ivdd22
    echo "power_mw = $&p"
    echo "rail_ua = $&rail_ua"
    echo "vdd_ua = $&vdd_ua"
    echo "vdd_220_ua = $&vdd220"
  end
end
.endc
.end
