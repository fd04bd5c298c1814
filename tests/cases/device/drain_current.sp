* drain current at VGS = VDS = 0.6 V
xdut d g b probe
vg g 0 dc 0.6
vd d 0 dc 0.6
vb b 0 dc 0

.control
set noaskquit
op
let id = -i(vd)
echo "id = $&id"
.endc
.end
