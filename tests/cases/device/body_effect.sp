* VGS at 1 mA through 40 um (25 uA/um) and VDS = 0.6 V, with VSB of 0 V and 0.5 V, in 1 mV steps
xdut d g b probe
vg g 0 dc 0.6
vd d 0 dc 0.6
vb b 0 dc 0

.control
set noaskquit
dc vg 0.4 1.0 0.001
let id = -i(vd)
meas dc vgs_vsb0 when id = 1e-3
alter vb dc = -0.5
dc vg 0.4 1.0 0.001
let id = -i(vd)
meas dc vgs_vsb05 when id = 1e-3
.endc
.end
