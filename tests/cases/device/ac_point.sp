* one device table point by other means: Cgs with gate and drain driven together
xdut d g b probe
vg g 0 dc 0.6 ac 1
vd d 0 dc 0.6 ac 1
vb b 0 dc 0

* a second probe whose drain is driven by an AC current and fed through 1 H
xfed df gf bf probe
vgf gf 0 dc 0.6
vbf bf 0 dc 0
vdf feed 0 dc 0.6
lfeed feed df 1
idf 0 df dc 0 ac 1

.control
set noaskquit
op
let cgg_op = @n.xdut.xm.nsg13_lv_nmos[cgg]
echo "cgg_op = $&cgg_op"

* gm and gds from operating points 10 mV apart
alter vg dc = 0.605
op
let id_high = -i(vd)
echo "id_high = $&id_high"
alter vg dc = 0.595
op
let id_low = -i(vd)
echo "id_low = $&id_low"
alter vg dc = 0.6
alter vd dc = 0.605
op
let id_drain_high = -i(vd)
echo "id_drain_high = $&id_drain_high"
alter vd dc = 0.595
op
let id_drain_low = -i(vd)
echo "id_drain_low = $&id_drain_low"
alter vd dc = 0.6

* With the drain moving with the gate, Cgd carries no current.
ac lin 1 2.4e9 2.4e9
let cgs_ac = imag(-i(vg)) / (2 * pi * 2.4e9)
echo "cgs_ac = $&cgs_ac"
let cdd_ac = imag(1 / v(df)) / (2 * pi * 2.4e9)
echo "cdd_ac = $&cdd_ac"

alter vd acmag = 0
ac lin 1 2.4e9 2.4e9
let cgg_ac = imag(-i(vg)) / (2 * pi * 2.4e9)
echo "cgg_ac = $&cgg_ac"
.endc
.end
