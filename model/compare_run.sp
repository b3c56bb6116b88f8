* Model against the transistor channel

* Load staircase: the transfer bench's nine currents with 1.0 and 1.2 A added, 50 us a level after
* 100 us for start-up, then 1.1 A for the rail steps
Iload rsn_l 0 PWL(0 0.44 100u 0.44 101u 0.66 151u 0.66 152u 0.88 202u 0.88 203u 1.0 253u 1.0 254u 1.1
+ 304u 1.1 305u 1.2 355u 1.2 356u 1.32 406u 1.32 407u 1.54 457u 1.54 458u 1.76 508u 1.76 509u 1.98
+ 559u 1.98 560u 2.2 610u 2.2 611u 1.1 763u 1.1)
Vmeter rsn rsn_l 0

* Rail through its source impedance, stepped to 4.5 then 9 V at 1.1 A; shunt exact
Vrail rail0 0 PWL(0 {vrail} 661u {vrail} 662u 4.5 712u 4.5 713u 9 763u 9)
Rsrc  rail0 rsp 20m
Rsh   rsp rsn 25m

* Supply and IBIAS as in the channel
Vvdd vdd0 0 {vdd}
Rvdd vdd0 vdd 1
Ibias vdd ibias 1u
Rib   ibias 0 50meg
Cib   ibias 0 1p

Xdut rsp rsn out ibias vdd 0 railsense
Cout out 0 2p

* The model, on copies of the same rail and load
Erail  mrail0 0 rail0 0 1
Rsrcm  mrail0 mrsp 20m
Rshm   mrsp mrsn 25m
Fload  mrsn 0 Vmeter 1
Vvddm  mvdd0 0 {vdd}
Rvddm  mvdd0 mvdd 1
Nmodel mrsp mrsn mout mvdd 0 railsense_fit
Coutm  mout 0 2p

.save v(out) v(mout) v(rail0)
.control
set num_threads=1
pre_osdi railsense.osdi
echo "model: channel and model, load staircase and rail steps"
tran 100n 763u

* Average the last 5 us of every level; a measure that finds nothing leaves -99
compose ends values 100u 151u 202u 253u 304u 355u 406u 457u 508u 559u 610u 712u 763u
compose loads values 0.44 0.66 0.88 1.0 1.1 1.2 1.32 1.54 1.76 1.98 2.2 1.1 1.1
let count = length(ends)
let channel_v = vector(count)
let model_v = vector(count)
let rail_v = vector(count)
let k = 0
while k lt count
  let t2 = ends[k]
  let t1 = t2 - 5u
  let vc = -99
  let vm = -99
  let vr = -99
  meas tran vc avg v(out) from=$&t1 to=$&t2
  meas tran vm avg v(mout) from=$&t1 to=$&t2
  meas tran vr avg v(rail0) from=$&t1 to=$&t2
  if vc = -99 or vm = -99 or vr = -99
    echo "model: no level at step $&k, no table"
    quit
  end
  let channel_v[k] = vc
  let model_v[k] = vm
  let rail_v[k] = vr
  let k = k + 1
end

* Write the table for model/bench.py
setplot new
let level = tran1.loads
let rail = tran1.rail_v
let channel = tran1.channel_v
let model = tran1.model_v
setscale level
set wr_singlescale
set wr_vecnames
wrdata compare.dat rail channel model
.endc
