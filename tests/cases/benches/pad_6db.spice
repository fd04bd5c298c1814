* matched resistive T pad of power loss L between 50 ohm ports
.subckt lna RFIN RFOUT VDD VSS
.param loss=4 z0=50
rseries1 RFIN middle {z0 * (sqrt(loss) - 1) / (sqrt(loss) + 1)}
rseries2 middle RFOUT {z0 * (sqrt(loss) - 1) / (sqrt(loss) + 1)}
rshunt middle VSS {2 * z0 * sqrt(loss) / (loss - 1)}
.ends
