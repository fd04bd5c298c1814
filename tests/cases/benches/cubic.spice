* matched input, cubic voltage source behind 50 ohm
* The cube is written as a product, because ngspice's ^ gives 0 for a
* negative base in a B source.
.subckt lna RFIN RFOUT VDD VSS
.param a1=2 a3=-266.6667
rinput RFIN VSS 50
bcubic drive VSS v = a1 * v(RFIN, VSS) + a3 * v(RFIN, VSS) * v(RFIN, VSS) * v(RFIN, VSS)
routput drive RFOUT 50
.ends
