* Sense stage with the array

* Rail through its source impedance, stepped to 4.5 and 9 V at 1.1 A
Vrail rail0 0 PWL(0 {vrail} 340u {vrail} 341u 4.5 380u 4.5 381u 9 420u 9)
Rsrc  rail0 rsp 20m
Rsh   rsp rsn 25m

* Load current: three levels, each with a 10 % step for the pole, 1 us edges
Iload rsn 0 PWL(0 0.44 100u 0.44 101u 0.484 140u 0.484 141u 1.1 180u 1.1 181u 1.21
+ 220u 1.21 221u 2.2 260u 2.2 261u 1.98 300u 1.98 301u 1.1 420u 1.1)

* Meters on the IP's rail pins
Vmp rsp rsp_ip 0
Vmn rsn rsn_ip 0

* Supply and IBIAS as in the channel
Vvdd vdd0 0 {vdd}
Rvdd vdd0 vdd 1
Ibias vdd ibias 1u
Rib   ibias 0 50meg
Cib   ibias 0 1p
Xbias ibias rsp_ip vcasn vsu vbp vcasp vcasn_lv vdd 0 bias

* Sense stage and array, the drawn core
Xcore  rsp_ip rsn_ip iout vload 0 vcasn vsu vaw 0 core
Xwells vaw vcasn 0 core_wells

* Output mirror as the load on IOUT, its output held at mid-scale
Vmi iout iin 0
Xmirror iin vload vcasp vcasn_lv vdd 0 outmirror
Vload vload 0 0.33

.save v(rail0) v(rsp) v(rsn) i(vmi) i(vmp) i(vmn)
.control
set num_threads=1
echo "model: sense block, transient"
tran 50n 420u
let vsh = v(rsp) - v(rsn)
let vrail = v(rail0)
let i4 = i(vmi)
let irsp = i(vmp)
let irsn = i(vmn)
set wr_singlescale
set wr_vecnames
wrdata sense.dat vsh vrail i4 irsp irsn
.endc
