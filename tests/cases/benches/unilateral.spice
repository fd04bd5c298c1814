* transconductor with no path back, whose K has no finite value
.subckt lna RFIN RFOUT VDD VSS
.param gm=0.02 r=200
rinput RFIN VSS {r}
routput RFOUT VSS {r}
gforward RFOUT VSS RFIN VSS {gm}
.ends
