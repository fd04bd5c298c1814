* one pmos device table point by other means, VSG = VSD = 0.6 V, VBS = 0.5 V
xdut d g b probe
vg g 0 dc -0.6 ac 1
vd d 0 dc -0.6 ac 1
vb b 0 dc 0.5

.control
set noaskquit
alter vg dc = -0.605
op
let id_high = i(vd)
echo "id_high = $&id_high"
alter vg dc = -0.595
op
let id_low = i(vd)
echo "id_low = $&id_low"
alter vg dc = -0.6
alter vd dc = -0.605
op
let id_drain_high = i(vd)
echo "id_drain_high = $&id_drain_high"
alter vd dc = -0.595
op
let id_drain_low = i(vd)
echo "id_drain_low = $&id_drain_low"
alter vd dc = -0.6
op
let id = i(vd)
echo "id = $&id"

* With the drain moving with the gate, Cgd carries no current.
ac lin 1 2.4e9 2.4e9
let cgs_ac = imag(-i(vg)) / (2 * pi * 2.4e9)
echo "cgs_ac = $&cgs_ac"
.endc
.end
