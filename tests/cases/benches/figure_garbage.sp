* a figure that is not one number
xdut RFIN RFOUT VDD VSS lna
vsupply VDD 0 {vdd}
vground VSS 0 0
rin RFIN VSS 50
rout RFOUT VSS 50

.control
op
echo "x = 1.2.3"
.endc
.end
