* series capacitor between the ports
.subckt lna RFIN RFOUT VDD VSS
.param c=1e-12
cseries RFIN RFOUT {c}
.ends
