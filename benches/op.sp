* op: dc power, supply current and vds of M1
xdut RFIN RFOUT VDD VSS lna
vsupply supply 0 {vdd}
rfeed supply VDD 0.1
rin RFIN VSS 50
rout RFOUT VSS 50
vground VSS 0 0

* The long rppd chains can leave the first Newton step singular. 1e15 ohm from
* every node to ground lets the operating point converge without gmin stepping.
.option rshunt=1e15

.control
op
let pdc_mw = -v(supply) * i(vsupply) * 1000
let idd_ma = -i(vsupply) * 1000
let vds1_mv = (v(xdut.d1) - v(xdut.s1)) * 1000
echo "pdc_mw = $&pdc_mw"
echo "idd_ma = $&idd_ma"
echo "vds1_mv = $&vds1_mv"
.endc
.end
