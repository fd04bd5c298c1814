Headroom of M1 and M2 in the gain study's LNA
xdut RFIN RFOUT VDD VSS lna
.include benches/feed.inc

* PORTS
rin RFIN 0 50
rout RFOUT 0 50

* The kit's rppd chains can leave the first Newton step singular. 1e15 ohm
* from every node to ground lets the operating point converge without it, as
* in benches/op.sp.
.option rshunt=1e15

.control
op
let istack_ma = @n.xdut.xm1.nsg13_lv_nmos[ids] * 1000
let vds1_mv = (v(xdut.d1) - v(xdut.s1)) * 1000
let vdss1_mv = @n.xdut.xm1.nsg13_lv_nmos[vdss] * 1000
let margin1_mv = vds1_mv - vdss1_mv
let margin2_mv = (v(xdut.d2) - v(xdut.s2) - @n.xdut.xm2.nsg13_lv_nmos[vdss]) * 1000
echo "istack_ma = $&istack_ma"
echo "vds1_mv = $&vds1_mv"
echo "vdss1_mv = $&vdss1_mv"
echo "margin1_mv = $&margin1_mv"
echo "margin2_mv = $&margin2_mv"
.endc
.end
