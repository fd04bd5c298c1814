* one device table point by other means: Cgs with gate and drain driven together
xdut d g b probe
vg g 0 dc 0.6 ac 1
vd d 0 dc 0.6 ac 1
vb b 0 dc 0

.control
set noaskquit
op
let cgg_op = @n.xdut.xm.nsg13_lv_nmos[cgg]
echo "cgg_op = $&cgg_op"

* gm from two operating points 10 mV apart
alter vg dc = 0.605
op
let id_high = -i(vd)
echo "id_high = $&id_high"
alter vg dc = 0.595
op
let id_low = -i(vd)
echo "id_low = $&id_low"

* With the drain moving with the gate, Cgd carries no current.
alter vg dc = 0.6
ac lin 1 2.4e9 2.4e9
let cgs_ac = imag(-i(vg)) / (2 * pi * 2.4e9)
echo "cgs_ac = $&cgs_ac"
.endc
.end
