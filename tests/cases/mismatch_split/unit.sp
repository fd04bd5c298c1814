One rppd unit at 10 mV
xunit plus 0 0 rppd_unit
vforce plus 0 0.01

.control
op
let unit_ohm = 0.01 / -i(vforce)
echo unit_ohm = $&unit_ohm
.endc
.end
