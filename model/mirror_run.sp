* Output mirror into its load

* I4 as the sense stage gives it at 0.44, 1.1 and 2.2 A, each with a 10 % step, 1 us edges
Isrc 0 drive PWL(0 1.956u 60u 1.956u 61u 2.151u 100u 2.151u 101u 4.889u 140u 4.889u 141u 5.378u
+ 180u 5.378u 181u 9.778u 220u 9.778u 221u 8.8u 260u 8.8u)
Vmi drive iin 0

* HN4's drain as the source impedance
Rsrc iin 0 10g
Csrc iin 0 50f

* Supply and IBIAS as in the channel
Vvdd vdd0 0 {vdd}
Rvdd vdd0 vdd 1
Ibias vdd ibias 1u
Rib   ibias 0 50meg
Cib   ibias 0 1p
Xbias ibias rail vcasn vsu vbp vcasp vcasn_lv vdd 0 bias
Vrail rail 0 {vrail}

* Mirror, metered on its supply, into R_L and the buffer
Vmd vdd vdd_m 0
Xmirror iin vload vcasp vcasn_lv vdd_m 0 outmirror
* R_L as drawn in the core; its sense stage idles at zero current on the rail
Xcore  rail rail 0 vload 0 vcasn vsu vaw 0 core
Xwells vaw vcasn 0 core_wells
Xbuffer vload out vbp vdd 0 buffer
Cout out 0 2p

.save v(vload) i(vmi) i(vmd)
.control
set num_threads=1
echo "model: mirror block, transient"
tran 50n 260u
let iin = i(vmi)
let vload = v(vload)
let idd = i(vmd)
set wr_singlescale
set wr_vecnames
wrdata mirror.dat iin vload idd
.endc
