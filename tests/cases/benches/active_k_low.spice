* inverting transconductor with a feedback resistor and an input loss that
* grows with frequency, so K is least at 0.1 GHz
.subckt lna RFIN RFOUT VDD VSS
.param gm=0.03 rf=1000 r=200 rl=50 cl=1e-12
rinput RFIN VSS {r}
routput RFOUT VSS {r}
gforward VSS RFOUT RFIN VSS {gm}
rfeedback RFIN RFOUT {rf}
rloss RFIN loss {rl}
closs loss VSS {cl}
.ends
