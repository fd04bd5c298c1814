* matched line loaded by a resistor in series with an inductor
.subckt lna RFIN RFOUT VDD VSS
.param r=50 l=1e-9
vthrough RFIN RFOUT 0
rshunt RFIN branch {r}
lshunt branch VSS {l}
.ends
