railsense buffer_ac: buffer loop gain
.include ../ip/railsense.spice
* Bias from IBIAS, rail for the VCASN replica
Vrail rail0 0 {vrail}
Rsrc  rail0 rsp 20m
Vvdd  vdd0 0 {vdd}
Rvdd  vdd0 vdd 1
Ibias vdd ibias 1u
Rib   ibias 0 50meg
Cib   ibias 0 1p
Xbias ibias rsp vcasn vsu vbp vcasp vcasn_lv vdd 0 bias
* Stand-in for the MK0 diode on vsu
Rsu   vsu 0 1meg
* INP at 1.1 A through R_L
Vin   inp0 0 0.275
Rin   inp0 inp 25k
* Loop broken at OUT between the OTA and its load
* A closed-loop estimate reads the phase margin 14..22 deg high, so break the loop and inject there.
Xota  inp fb x vbp vdd 0 buffer_ota
Vi    y x dc 0 ac 1
Ii    0 x dc 0 ac 0
Xfb   y fb 0 buffer_fb
Cy    y 0 2p
* Closed-loop copy for the live check
Xref  inp outref vbp vdd 0 buffer
Cref  outref 0 2p
* Mismatch flag
Vmm   mmflag 0 {MC_MM_SWITCH}
.save v(x) v(y) i(vi) v(outref) v(mmflag)
.control
set num_threads=1
echo "buffer_ac: operating point"
op
let vref = v(outref)
let win = 1.1 * (0.05 + 0.2 * v(mmflag))
echo "buffer_ac: voltage injection"
ac dec 40 100 1g
let tv = -v(x) / v(y)
alter Vi acmag = 0
alter Ii acmag = 1
echo "buffer_ac: current injection"
ac dec 40 100 1g
* Combine the two injections
let iy = -i(vi)
let ti = -(iy - 1) / iy
let t = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let tdb = db(t)
let tph = 180 / pi * cph(t)
let ugf = -99
meas ac ugf when tdb=0 fall=1
* Live check (DR8)
if abs(op1.vref - 0.55) gt op1.win
  echo "buffer_ac: the buffer does not run, $&op1.vref V for 0.55 V, no figure"
else
  if ugf = -99
    echo "buffer_ac: the loop gain never crosses 0 dB, no figure"
  else
    meas ac phu find tph at=ugf
    let pm = 180 + phu
    let a0 = tdb[0]
    echo "pm_deg = $&pm"
    echo "ugf_hz = $&ugf"
    echo "loop_dc_db = $&a0"
  end
end
.endc
.end
