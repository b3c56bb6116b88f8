railsense sense_dc: sense stage gain
.include ../ip/railsense.spice
.include ../ip/bias.spice
* Rail, shunt and load steps
Vrail rail0 0 {vrail}
Rsrc  rail0 rsp 20m
Rsh   rsp rsn 25m
Iload rsn 0 PWL(0 0.44 100u 0.44 101u 2.2 150u 2.2)
Vvdd  vdd0 0 {vdd}
Rvdd  vdd0 vdd 1
Ibias vdd ibias 1u
Rib   ibias 0 50meg
Cib   ibias 0 1p
Xbias ibias rsp vcasn vsu vbp vcasp vcasn_lv vdd 0 bias
* Both leaves joined as in the core, without its routes
Xcore  rsp va rsn d3 dp1 dp4 iout vcasn vsu 0 sense_core
Xhp    dp1 dp4 d3 vaf 0 sense_hp
Xwells vaf vcasn 0 core_wells
* Metered R_K and force strap
Vmk   rsp rk1 0
XRK1  rk1 ka 0 sky130_fd_pr__res_high_po w=2.85 l=20.7
XRK2  ka  va 0 sky130_fd_pr__res_high_po w=2.85 l=20.7
XRK3  rk1 kb 0 sky130_fd_pr__res_high_po w=2.85 l=20.7
XRK4  kb  va 0 sky130_fd_pr__res_high_po w=2.85 l=20.7
RVF   va vaf sky130_fd_pr__res_generic_m1 w=2 l=4
* IOUT into a metered MN1 twin
Vmo   iout io1 0
XMI1  io1 io1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=16
XMI2  io1 io1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=16
XMI3  io1 io1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=16
XMI4  io1 io1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=16
* Bias line loads
Rbp   vbp vdd 10meg
Rcp   vcasp vdd 10meg
Rcn   vcasn_lv 0 10meg
.save i(vmk) i(vmo) v(va) v(rsp) v(rsn)
.control
set num_threads=1
echo "sense_dc: transient to 150 us"
tran 100n 150u
let vk = v(rsp) - v(va)
* Average the last 5 us of each level
meas tran ik1 avg i(vmk) from=95u to=100u
meas tran io1 avg i(vmo) from=95u to=100u
meas tran vk1 avg vk from=95u to=100u
meas tran ik2 avg i(vmk) from=145u to=150u
meas tran io2 avg i(vmo) from=145u to=150u
meas tran vk2 avg vk from=145u to=150u
* Live check, I4 slope within 25 % of ideal
let rk = (vk2 - vk1) / (ik2 - ik1)
let ideal = 4 / 9 * 0.025 / rk
let slope = (io2 - io1) / 1.76
if abs(slope / ideal - 1) gt 0.25 or io2 lt 1e-7
  echo "sense_dc: the stage does not run, I4 slope $&slope A/A against $&ideal A/A, no figure"
else
  let err = 100 * (slope / ideal - 1)
  let ratio = (io2 - io1) / (ik2 - ik1)
  let rerr = 100 * (ratio * 9 / 4 - 1)
  echo "gain_err_pct = $&err"
  echo "ratio_err_pct = $&rerr"
  echo "rk_ohm = $&rk"
end
.endc
.end
