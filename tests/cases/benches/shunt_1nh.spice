* matched line with a shunt inductor
.subckt lna RFIN RFOUT VDD VSS
.param l=1e-9
vthrough RFIN RFOUT 0
lshunt RFIN VSS {l}
.ends
