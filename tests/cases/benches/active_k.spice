* transconductor with a feedback capacitor and shunt resistors, whose K dips
* below 1 near 6.5 GHz
.subckt lna RFIN RFOUT VDD VSS
.param gm=0.02 cf=2e-13 r=200
rinput RFIN VSS {r}
routput RFOUT VSS {r}
gforward RFOUT VSS RFIN VSS {gm}
cfeedback RFIN RFOUT {cf}
.ends
