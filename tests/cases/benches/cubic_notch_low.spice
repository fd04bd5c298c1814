* the cubic source with a series LC notch at its output near 6.8 GHz, so 2f1 - f2 is the deeper product
.subckt lna RFIN RFOUT VDD VSS
.param a1=2 a3=-266.6667 l=2e-9 c=2.739e-13 r=2
rinput RFIN VSS 50
bcubic drive VSS v = a1 * v(RFIN, VSS) + a3 * v(RFIN, VSS) * v(RFIN, VSS) * v(RFIN, VSS)
routput drive RFOUT 50
rnotch RFOUT notch_a {r}
lnotch notch_a notch_b {l}
cnotch notch_b VSS {c}
.ends
