* a figure with no analysis
xdut RFIN RFOUT VDD VSS lna
vsupply VDD 0 {vdd}
vground VSS 0 0
rin RFIN VSS 50
rout RFOUT VSS 50

.control
echo "x = 1"
.endc
.end
