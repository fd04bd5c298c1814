Stack and replica operating point of the LNA bias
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
let idd = -i(vsupply)
let istack = @n.xdut.xm1.nsg13_lv_nmos[ids]
let istack_ma = istack * 1000
let ibias_ma = (idd - istack) * 1000
let vds1_mv = (v(xdut.d1) - v(xdut.s1)) * 1000
let vds_mb1_mv = (v(xdut.xbias.srv_d1) - v(xdut.xbias.srv_s1)) * 1000
let vdss1_mv = @n.xdut.xm1.nsg13_lv_nmos[vdss] * 1000
let vg_mb1_mv = v(xdut.xbias.srv_g) * 1000
let iref_ua = @n.xdut.xbias.xpa.nsg13_lv_pmos[ids] * 1e6
let startup_na = @n.xdut.xbias.xninj.nsg13_lv_nmos[ids] * 1e9
echo istack_ma = $&istack_ma
echo ibias_ma = $&ibias_ma
echo vds1_mv = $&vds1_mv
echo vds_mb1_mv = $&vds_mb1_mv
echo vdss1_mv = $&vdss1_mv
echo vg_mb1_mv = $&vg_mb1_mv
echo iref_ua = $&iref_ua
echo startup_na = $&startup_na
.endc
.end
