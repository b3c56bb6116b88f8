railsense buffer_ac: true loop gain of the gain-of-2 buffer driving 2 pF (Middlebrook double injection)
.include ../ip/railsense.spice
* The loop broken at OUT between the OTA (buffer_ota) and its load, the ADC's 2 pF and R_F/R_G/C_F
* (buffer_fb): a closed-loop estimate reads the margin 14..22 deg high here.
* The real bias leaf gives VBP (1 uA in MPB) from IBIAS; the rail feeds its VCASN replica.
Vrail rail0 0 {vrail}
Rsrc  rail0 rsp 20m
Vvdd  vdd0 0 {vdd}
Rvdd  vdd0 vdd 1
Ibias vdd ibias 1u
Rib   ibias 0 50meg
Cib   ibias 0 1p
Xbias ibias rsp vcasn vsu vbp vcasp vcasn_lv vdd 0 bias
* vsu's load in the channel is the sense stage's MK0 diode (0.2 uA): a 1 MOhm stand-in keeps it defined.
Rsu   vsu 0 1meg
* INP at 0.275 V (VLOAD at 1.1 A) through R_L's 25 kOhm.
Vin   inp0 0 0.275
Rin   inp0 inp 25k
* Broken loop: x is the OTA's output, y its load; Vi (voltage) and Ii (current) inject there.
Xota  inp fb x vbp vdd 0 buffer_ota
Vi    y x dc 0 ac 1
Ii    0 x dc 0 ac 0
Xfb   y fb 0 buffer_fb
Cy    y 0 2p
* A closed-loop copy at the same input: the live check (OUT = 2 x INP = 0.55 V).
Xref  inp outref vbp vdd 0 buffer
Cref  outref 0 2p
* 1 in a mismatch sample, else 0: the live window depends on it.
Vmm   mmflag 0 {MC_MM_SWITCH}
.save v(x) v(y) i(vi) v(outref) v(mmflag)
.control
set num_threads=1
op
let vref = v(outref)
let win = 1.1 * (0.05 + 0.2 * v(mmflag))
ac dec 40 100 1g
let tv = -v(x) / v(y)
alter Vi acmag = 0
alter Ii acmag = 1
ac dec 40 100 1g
* Current run: iy flows x -> y through Vi, the OTA takes the rest of the injected 1 A.
let iy = -i(vi)
let ti = -(iy - 1) / iy
let t = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let tdb = db(t)
let tph = 180 / pi * cph(t)
let ugf = -99
meas ac ugf when tdb=0 fall=1
* Live check (DR8): the closed-loop copy within 5 % FS of 0.55 V (25 % FS in a mismatch sample).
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
