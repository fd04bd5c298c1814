Mismatch split of the stack current
xdut RFIN RFOUT VDD VSS lna
vsupply supply 0 {vdd}
rfeed supply VDD 0.1
rin RFIN VSS 50
rout RFOUT VSS 50
vground VSS 0 0

* The long rppd chains can leave the first Newton step singular. 1e15 ohm from
* every node to ground lets the operating point converge without gmin stepping.
.option rshunt=1e15
.end
