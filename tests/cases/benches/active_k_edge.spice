* transconductor with a small feedback capacitor, whose K falls all the way
* to 30 GHz
.subckt lna RFIN RFOUT VDD VSS
.param gm=0.02 cf=2e-14 r=200
rinput RFIN VSS {r}
routput RFOUT VSS {r}
gforward RFOUT VSS RFIN VSS {gm}
cfeedback RFIN RFOUT {cf}
.ends
