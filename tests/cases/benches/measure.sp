* a measure with its place
xdut RFIN RFOUT VDD VSS lna
vsupply VDD 0 {vdd}
vground VSS 0 0
rin RFIN VSS 50
rout RFOUT VSS 50

.control
tran 10p 1n
meas tran vdd_max max v(VDD)
meas tran vdd_mean avg v(VDD) from=0.2n to=0.8n
.endc
.end
