* matched line loaded by a resistor in series with a capacitor
.subckt lna RFIN RFOUT VDD VSS
.param r=50 c=1e-12
vthrough RFIN RFOUT 0
rshunt RFIN branch {r}
cshunt branch VSS {c}
.ends
