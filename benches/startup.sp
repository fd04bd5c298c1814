Start-up of the LNA from a discharged supply ramp
xdut RFIN RFOUT VDD VSS lna
vsupply feed 0 dc {vdd} pwl(0 0 {ramp} {vdd})
rfeed feed VDD 0.1
vss VSS 0 0
rin RFIN VSS 50
rout RFOUT VSS 50

* WANTED STATE FOR THE OPERATING POINT
.nodeset v(xdut.xbias.ref_pg)={vdd-0.55} v(xdut.xbias.ref_a)=0.2 v(xdut.xbias.ref_b)=0.2 v(xdut.xbias.srv_g)=0.65

* The long rppd chains can leave the first Newton step singular. 1e15 ohm from
* every node to ground lets the operating point converge without gmin stepping.
.option rshunt=1e15

.param settle=20u
.csparam ramp_s={ramp}
.csparam settle_s={settle}

.control
op
let idd_op = -i(vsupply)
let stop_s = ramp_s + settle_s
let step_s = stop_s / 4000
let average_from = stop_s - settle_s / 2
let average_to = stop_s - step_s
set idd_op = $&idd_op
set stop_s = $&stop_s
set step_s = $&step_s
set average_from = $&average_from
set average_to = $&average_to

* Every node starts at 0 V with the supply, because uic skips the operating point.
tran $step_s $stop_s 0 $step_s uic
let idd = -i(vsupply)
meas tran idd_end avg idd from=$average_from to=$average_to
let startup_ratio = idd_end / $idd_op
let off_band = abs(idd / $idd_op - 1) gt 0.01
let startup_ns = vecmax(off_band * time) * 1e9

echo startup_ratio = $&startup_ratio
echo startup_ns = $&startup_ns
.endc
.end
