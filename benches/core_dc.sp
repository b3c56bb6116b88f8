railsense core_dc: drawn core gain
.include ../ip/railsense.spice
.include ../ip/bias.spice
.include ../ip/outmirror.spice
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
Xbias  ibias rsp vcasn vsu vbp vcasp vcasn_lv vdd 0 bias
Xdut   rsp rsn iout vload vlo vcasn vsu vaw 0 core
Xwells vaw vcasn 0 core_wells
* R_L fed by 9/4 of IOUT through the channel's output mirror, its foot metered
Xmirror iout vload vcasp vcasn_lv vdd 0 outmirror
Vlo   vlo 0 0
* Buffer input and bias line loads
Cin   vload 0 0.2p
Rbp   vbp vdd 10meg
.save v(vload) v(vlo) i(vlo)
.control
set num_threads=1
echo "core_dc: transient to 150 us"
tran 100n 150u
let vl = v(vload) - v(vlo)
* Average the last 5 us of each level
meas tran vl1 avg vl from=95u to=100u
meas tran vl2 avg vl from=145u to=150u
* Live check, within 25 % of 0.25 V/A
let slope = (vl2 - vl1) / 1.76
if abs(slope / 0.25 - 1) gt 0.25
  echo "core_dc: the core does not run, $&slope V/A across R_L, no figure"
else
  let err = 100 * (slope / 0.25 - 1)
  echo "gain_err_pct = $&err"
  echo "vload_low_v = $&vl1"
  echo "vload_high_v = $&vl2"
end
.endc
.end
