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
let pullup_na = abs(@n.xdut.xbias.xpsu1.nsg13_lv_pmos[ids]) * 1e9
echo pullup_na = $&pullup_na

* SATURATION
* sat_mv is the least |VDS| - |vdss| over the reference, its amplifier, the
* mirrors, the servo amplifier and the replica. The start-up devices are left
* out: in the wanted state their pull-ups and sense device sit in triode and
* the injector is off, by design. Diode-connected devices are left out too:
* they cannot leave saturation, and PSP's vdss in weak inversion can exceed a
* small VGS.
let sat_mv = 1e6
let sat_xpa = (abs(@n.xdut.xbias.xpa.nsg13_lv_pmos[vds]) - abs(@n.xdut.xbias.xpa.nsg13_lv_pmos[vdss])) * 1000
echo sat_xpa = $&sat_xpa
let sat_mv = min(sat_mv, sat_xpa)
let sat_xpb = (abs(@n.xdut.xbias.xpb.nsg13_lv_pmos[vds]) - abs(@n.xdut.xbias.xpb.nsg13_lv_pmos[vdss])) * 1000
echo sat_xpb = $&sat_xpb
let sat_mv = min(sat_mv, sat_xpb)
let sat_xpt = (abs(@n.xdut.xbias.xpt.nsg13_lv_pmos[vds]) - abs(@n.xdut.xbias.xpt.nsg13_lv_pmos[vdss])) * 1000
echo sat_xpt = $&sat_xpt
let sat_mv = min(sat_mv, sat_xpt)
let sat_xpia = (abs(@n.xdut.xbias.xpia.nsg13_lv_pmos[vds]) - abs(@n.xdut.xbias.xpia.nsg13_lv_pmos[vdss])) * 1000
echo sat_xpia = $&sat_xpia
let sat_mv = min(sat_mv, sat_xpia)
let sat_xpib = (abs(@n.xdut.xbias.xpib.nsg13_lv_pmos[vds]) - abs(@n.xdut.xbias.xpib.nsg13_lv_pmos[vdss])) * 1000
echo sat_xpib = $&sat_xpib
let sat_mv = min(sat_mv, sat_xpib)
let sat_xpm = (abs(@n.xdut.xbias.xpm.nsg13_lv_pmos[vds]) - abs(@n.xdut.xbias.xpm.nsg13_lv_pmos[vdss])) * 1000
echo sat_xpm = $&sat_xpm
let sat_mv = min(sat_mv, sat_xpm)
let sat_xplo = (abs(@n.xdut.xbias.xplo.nsg13_lv_pmos[vds]) - abs(@n.xdut.xbias.xplo.nsg13_lv_pmos[vdss])) * 1000
echo sat_xplo = $&sat_xplo
let sat_mv = min(sat_mv, sat_xplo)
let sat_xp6 = (abs(@n.xdut.xbias.xp6.nsg13_lv_pmos[vds]) - abs(@n.xdut.xbias.xp6.nsg13_lv_pmos[vdss])) * 1000
echo sat_xp6 = $&sat_xp6
let sat_mv = min(sat_mv, sat_xp6)
let sat_xnlb = (abs(@n.xdut.xbias.xnlb.nsg13_lv_nmos[vds]) - abs(@n.xdut.xbias.xnlb.nsg13_lv_nmos[vdss])) * 1000
echo sat_xnlb = $&sat_xnlb
let sat_mv = min(sat_mv, sat_xnlb)
let sat_xn7 = (abs(@n.xdut.xbias.xn7.nsg13_lv_nmos[vds]) - abs(@n.xdut.xbias.xn7.nsg13_lv_nmos[vdss])) * 1000
echo sat_xn7 = $&sat_xn7
let sat_mv = min(sat_mv, sat_xn7)
let sat_xnrefc = (abs(@n.xdut.xbias.xnrefc.nsg13_lv_nmos[vds]) - abs(@n.xdut.xbias.xnrefc.nsg13_lv_nmos[vdss])) * 1000
echo sat_xnrefc = $&sat_xnrefc
let sat_mv = min(sat_mv, sat_xnrefc)
let sat_xnref = (abs(@n.xdut.xbias.xnref.nsg13_lv_nmos[vds]) - abs(@n.xdut.xbias.xnref.nsg13_lv_nmos[vdss])) * 1000
echo sat_xnref = $&sat_xnref
let sat_mv = min(sat_mv, sat_xnref)
let sat_xnst = (abs(@n.xdut.xbias.xnst.nsg13_lv_nmos[vds]) - abs(@n.xdut.xbias.xnst.nsg13_lv_nmos[vdss])) * 1000
echo sat_xnst = $&sat_xnst
let sat_mv = min(sat_mv, sat_xnst)
let sat_xnir = (abs(@n.xdut.xbias.xnir.nsg13_lv_nmos[vds]) - abs(@n.xdut.xbias.xnir.nsg13_lv_nmos[vdss])) * 1000
echo sat_xnir = $&sat_xnir
let sat_mv = min(sat_mv, sat_xnir)
let sat_xnid = (abs(@n.xdut.xbias.xnid.nsg13_lv_nmos[vds]) - abs(@n.xdut.xbias.xnid.nsg13_lv_nmos[vdss])) * 1000
echo sat_xnid = $&sat_xnid
let sat_mv = min(sat_mv, sat_xnid)
let sat_xn6 = (abs(@n.xdut.xbias.xn6.nsg13_lv_nmos[vds]) - abs(@n.xdut.xbias.xn6.nsg13_lv_nmos[vdss])) * 1000
echo sat_xn6 = $&sat_xn6
let sat_mv = min(sat_mv, sat_xn6)
let sat_xmb1 = (abs(@n.xdut.xbias.xmb1.nsg13_lv_nmos[vds]) - abs(@n.xdut.xbias.xmb1.nsg13_lv_nmos[vdss])) * 1000
echo sat_xmb1 = $&sat_xmb1
let sat_mv = min(sat_mv, sat_xmb1)
let sat_xmb2 = (abs(@n.xdut.xbias.xmb2.nsg13_lv_nmos[vds]) - abs(@n.xdut.xbias.xmb2.nsg13_lv_nmos[vdss])) * 1000
echo sat_xmb2 = $&sat_xmb2
let sat_mv = min(sat_mv, sat_xmb2)
echo sat_mv = $&sat_mv
.endc
.end
