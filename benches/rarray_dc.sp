railsense rarray_dc: array ratio
* Both paths at 4.4 and 22 uA, the channel's ends
* The ratio is of the endpoint slopes, so a fixed drop in either path cancels.
Vrail rail0 0 {vrail}
Rsrc  rail0 rsp 20m
Xdut  rsp va vaf vload vlo 0 rarray
Vlo   vlo 0 0
* Force current out of vaf, va only senses
Ik    vaf 0 dc 4.4u
Rkp   vaf 0 1g
Il    vdd vload dc 4.4u
Rlp   vload 0 1g
Vvdd  vdd 0 {vdd}
Rsense va 0 1t
.save v(rsp) v(va) v(vload)
.control
set num_threads=1
echo "rarray_dc: low current"
op
let vk1 = v(rsp) - v(va)
let vl1 = v(vload)
alter ik dc = 22u
alter il dc = 22u
echo "rarray_dc: high current"
op
let vk2 = op2.v(rsp) - op2.v(va)
let vl2 = op2.v(vload)
let rk = (vk2 - op1.vk1) / 17.6u
let rl = (vl2 - op1.vl1) / 17.6u
* Live check, R_K within 30 % of 2.5 kOhm
if abs(rk - 2500) gt 750
  echo "rarray_dc: R_K reads $&rk Ohm, not an array, no figure"
else
  let err = 100 * (rl / rk / 10 - 1)
  echo "ratio_err_pct = $&err"
  echo "rk_ohm = $&rk"
  echo "rl_ohm = $&rl"
end
.endc
.end
