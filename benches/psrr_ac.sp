railsense psrr_ac: output per volt of supply ripple
.include ../ip/railsense.spice
* Rail, source impedance and exact shunt; the AC source moves RSP and RSN together
Vrail rail0 0 dc {vrail} ac 0
Rsrc  rail0 rsp 20m
Rsh   rsp rsn 25m
* Fixed load current, so the shunt's drop does not move with the rail
Iload rsn 0 dc 0.44
* Supply and bias
Vvdd  vdd0 0 dc {vdd} ac 0
Rvdd  vdd0 vdd 1
Ibias vdd ibias 1u
Rib   ibias 0 50meg
Cib   ibias 0 1p
Xdut  rsp rsn out ibias vdd 0 railsense
Cout  out 0 2p
* Mismatch flag
Vmm   mmflag 0 {MC_MM_SWITCH}
.save v(out) v(mmflag) v(xdut.vload) v(xdut.vbp)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* Each load: op, live check, AC on VDD then on the rail
* psrr_figures.py prints the rejection from the curves, and none if a load's curves are missing.
foreach il 0.44 1.1 2.2
  echo "psrr_ac: load $il A"
  alter iload dc = $il
  alter vvdd acmag = 0
  alter vrail acmag = 0
  op
  let vo = v(out)
  let win = 1.1 * (0.05 + 0.2 * v(mmflag))
  if abs(vo - 0.5 * $il) gt win
    echo "psrr_ac: the channel does not run at its operating point, $&vo V at $il A"
  else
    echo "psrr_ac: running at $&vo V"
    alter vvdd acmag = 1
    ac dec 20 1k 10meg
    let out_mag = mag(v(out))
    let vload_mag = mag(v(xdut.vload))
    wrdata psrr_vdd_$il out_mag vload_mag
    alter vvdd acmag = 0
    alter vrail acmag = 1
    ac dec 20 1k 10meg
    let out_mag = mag(v(out))
    let vload_mag = mag(v(xdut.vload))
    wrdata psrr_rail_$il out_mag vload_mag
  end
end
.endc
.end
