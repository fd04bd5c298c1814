* series inductor between the ports
.subckt lna RFIN RFOUT VDD VSS
.param l=2e-9
lseries RFIN RFOUT {l}
.ends
