* Buffer with the ADC's load

* Input through R_L's impedance: 0, then 0.11, 0.275, 0.55 V, then past the output's reach
* The small-signal run is at 0.275 V (its DC value); the transient follows the PWL.
Vin src 0 DC 0.275 PWL(0 0 30u 0 31u 0.11 60u 0.11 61u 0.275 90u 0.275 91u 0.55 120u 0.55 121u 0.95 150u 0.95)
+ AC 1
Rsrc src inp 25k

* Supply and IBIAS as in the channel; the IP's supply pins metered
Vvdd vdd0 0 {vdd}
Rvdd vdd0 vdd 1
Ibias vdd ibias 1u
Rib   ibias 0 50meg
Cib   ibias 0 1p
Vmd vdd vdd_ip 0
Xbias ibias rail vcasn vsu vbp vcasp vcasn_lv vdd_ip 0 bias
Vrail rail 0 {vrail}

Xbuffer inp out vbp vdd_ip 0 buffer
Cout out 0 2p

.save v(src) v(out) v(vdd_ip) i(vmd)
.control
set num_threads=1
echo "model: buffer block, transient"
tran 50n 150u
let vin = v(src)
let vout = v(out)
let idd = i(vmd)
let vdd = v(vdd_ip)
set wr_singlescale
set wr_vecnames
wrdata buffer.dat vin vout idd vdd
echo "model: buffer block, closed-loop response at 0.275 V"
ac dec 40 1k 1g
let mag = abs(v(out))
wrdata buffer_ac.dat mag
.endc
