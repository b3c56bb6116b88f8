railsense buffer_ac: buffer loop gain at three loads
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
* Closed-loop copy for the live check and the closed-loop pole
Vinr  inr0 0 dc 0.275 ac 0
Rinr  inr0 inr 25k
Xref  inr outref vbp vdd 0 buffer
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
if abs(vref - 0.55) gt win
  echo "buffer_ac: the buffer does not run, $&vref V for 0.55 V, no figure"
  quit
end

* Each load: 2 pF (the specification's), 0.3 pF (the ADC disconnected) and 2.3 pF (connected)
foreach cl 2p 0.3p 2.3p
  echo "buffer_ac: load $cl"
  alter cy = $cl
  alter cref = $cl
  alter vinr acmag = 0
  alter vi acmag = 1
  alter ii acmag = 0
  ac dec 40 100 1g
  let tv = -v(x) / v(y)
  set vplot = $curplot
  setplot const
  let tvsave = {$vplot}.tv
  setplot $vplot
  alter vi acmag = 0
  alter ii acmag = 1
  ac dec 40 100 1g

  * Combine the two injections
  let iy = -i(vi)
  let ti = -(iy - 1) / iy
  let t = (const.tvsave * ti - 1) / (const.tvsave + ti + 2)
  let tdb = db(t)
  let tph = 180 / pi * cph(t)
  let ugf = -99
  meas ac ugf when tdb=0 fall=1
  if ugf = -99
    echo "buffer_ac: the loop gain never crosses 0 dB at $cl, no figure"
    quit
  end
  meas ac phu find tph at=ugf
  let pm = 180 + phu
  let a0 = tdb[0]
  let ugf_mhz = ugf / 1e6

  * The locked row reads pm_deg at 2 pF
  if $cl = 2p
    echo "pm_deg = $&pm"
    echo "ugf_hz = $&ugf"
    echo "loop_dc_db = $&a0"
    let a0_ol = a0 + 6.0206
    echo "a0_db = $&a0_ol"
  else
    set tag = "03pf"
    if $cl = 2.3p
      set tag = "23pf"
    end
    echo pm_{$tag}_deg = $&pm
    echo ugf_{$tag}_mhz = $&ugf_mhz
  end

  * Closed-loop pole: the -3 dB point from INR to OUT
  alter ii acmag = 0
  alter vinr acmag = 1
  ac dec 40 100 1g
  let cl_db = db(v(outref))
  let cl_dc = cl_db[0]
  let fcl = -99
  meas ac fcl when cl_db=cl_dc-3 fall=1
  if fcl = -99
    echo "buffer_ac: no closed-loop -3 dB point at $cl, no figure"
    quit
  end
  let fcl_mhz = fcl / 1e6
  if $cl = 2p
    echo "cl_pole_mhz = $&fcl_mhz"
  else
    echo cl_pole_{$tag}_mhz = $&fcl_mhz
  end
end
.endc
.end
