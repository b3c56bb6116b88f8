* Model against the transistor channel

* Rail through its source impedance; shunt exact; 1.0, 1.1, 1.2 A with 1 us edges
Vrail rail0 0 {vrail}
Rsrc  rail0 rsp 20m
Rsh   rsp rsn 25m
Iload rsn 0 PWL(0 1.0 100u 1.0 101u 1.1 150u 1.1 151u 1.2 200u 1.2)

* Supply and IBIAS as in the channel
Vvdd vdd0 0 {vdd}
Rvdd vdd0 vdd 1
Ibias vdd ibias 1u
Rib   ibias 0 50meg
Cib   ibias 0 1p

Xdut rsp rsn out ibias vdd 0 railsense
Cout out 0 2p

* The model, on copies of the same sources
Vrailm mrail0 0 {vrail}
Rsrcm  mrail0 mrsp 20m
Rshm   mrsp mrsn 25m
Iloadm mrsn 0 PWL(0 1.0 100u 1.0 101u 1.1 150u 1.1 151u 1.2 200u 1.2)
Vvddm  mvdd0 0 {vdd}
Rvddm  mvdd0 mvdd 1
Nmodel mrsp mrsn mout mvdd 0 railsense_fit
Coutm  mout 0 2p

.save v(out) v(mout)
.control
set num_threads=1
pre_osdi railsense.osdi
echo "model: channel and model, transient"
tran 100n 200u
meas tran tr10 avg v(out) from=95u to=100u
meas tran tr11 avg v(out) from=145u to=150u
meas tran tr12 avg v(out) from=195u to=200u
meas tran md10 avg v(mout) from=95u to=100u
meas tran md11 avg v(mout) from=145u to=150u
meas tran md12 avg v(mout) from=195u to=200u
setplot new
let level = vector(3)
let channel = vector(3)
let model = vector(3)
let level[0] = 1.0
let level[1] = 1.1
let level[2] = 1.2
let channel[0] = tran1.tr10
let channel[1] = tran1.tr11
let channel[2] = tran1.tr12
let model[0] = tran1.md10
let model[1] = tran1.md11
let model[2] = tran1.md12
setscale level
set wr_singlescale
set wr_vecnames
wrdata compare.dat channel model
.endc
