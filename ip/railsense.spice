* Current monitor channel
.include sense.spice
.subckt railsense rsp rsn out ibias vdd vss
Xsense  rsp rk va vaf rsn iout vcasn vsu vss sense
Xrarray rk va vaf vload vss rarray
Xmirror iout vload vcasp vcasn_lv vdd vss outmirror
Xbias   ibias rsp vcasn vsu vbp vcasp vcasn_lv vdd vss bias
Xbuffer vload out vbp vdd vss buffer
.ends railsense
