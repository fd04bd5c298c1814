* series resistor between the ports
.subckt lna RFIN RFOUT VDD VSS
.param r=50
rseries RFIN RFOUT {r}
.ends
