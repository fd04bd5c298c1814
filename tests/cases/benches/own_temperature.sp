* a deck that sets its own temperature
xdut RFIN RFOUT VDD VSS lna
vsupply VDD 0 {vdd}
vground VSS 0 0
rin RFIN VSS 50
rout RFOUT VSS 50
.temp 50
.control
op
echo "x = 1"
.endc
.end
