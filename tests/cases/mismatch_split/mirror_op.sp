Operating point of the degenerated NMOS mirror
xdut in out vss block
iref 0 in 20u
vload out 0 {vdd}
vground vss 0 0
.option rshunt=1e15

.control
op
let iout = @n.xdut.xmirror.xout.nsg13_lv_nmos[ids]
let gm = @n.xdut.xmirror.xout.nsg13_lv_nmos[gm]
let vsource = v(xdut.xmirror.src)
echo iout = $&iout
echo gm = $&gm
echo vsource = $&vsource
.endc
.end
