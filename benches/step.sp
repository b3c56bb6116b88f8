railsense step: load step 0.44 -> 2.2 A with a 1 us edge at 100 us, back down at 150 us
.include ../ip/railsense.spice

* Rail, source impedance and exact shunt
Vrail rail0 0 {vrail}
Rsrc  rail0 rsp 20m
Rsh   rsp rsn 25m

* Step the load up and back down
Iload rsn 0 PWL(0 0.44 100u 0.44 101u 2.2 150u 2.2 151u 0.44 200u 0.44)

* Supply the buffer and bias pin
Vvdd  vdd0 0 {vdd}
Rvdd  vdd0 vdd 1
Ibias vdd ibias 1u
Rib   ibias 0 50meg
Cib   ibias 0 1p

* Drive the ADC's sampling capacitor
Xdut  rsp rsn out ibias vdd 0 railsense
Cout  out 0 2p
.save v(out) @iload[current]

.control
set num_threads=1
tran 10n 200u 0 50n

* Write the whole wave for the plots
set wr_singlescale
set wr_vecnames
wrdata step_wave.dat v(out) @iload[current]

* Cut a 100 us stem around each edge
* Sample k of the linearized wave lies at k x 10 ns, so the up stem is 50..150 us and the down
* stem 100..200 us. timing_figures.py reads the output at each edge against v_before_ideal and
* prints no figure for a channel that does not run.
linearize v(out)
let up_t = time[5000,15000]
let up_v = v(out)[5000,15000]
let dn_t = time[10000,20000]
let dn_v = v(out)[10000,20000]

* Write the stems
setplot new
let time = tran2.up_t
let vout = tran2.up_v
setscale time
wrdata step_up.dat vout
setplot new
let time = tran2.dn_t
let vout = tran2.dn_v
setscale time
wrdata step_down.dat vout

* Write each edge's time and ideal levels
echo "t_event = 100e-6" > step_up.meta
echo "v_before_ideal = 0.22" >> step_up.meta
echo "v_after_ideal = 1.1" >> step_up.meta
echo "t_event = 150e-6" > step_down.meta
echo "v_before_ideal = 1.1" >> step_down.meta
echo "v_after_ideal = 0.22" >> step_down.meta
.endc
.end
