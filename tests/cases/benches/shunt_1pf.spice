* matched line with a shunt capacitor
.subckt lna RFIN RFOUT VDD VSS
.param c=1e-12
vthrough RFIN RFOUT 0
cshunt RFIN VSS {c}
.ends
