* a deck with its own ramp
xdut RFIN RFOUT VDD VSS lna
vsupply VDD 0 {vdd}
vground VSS 0 0
rin RFIN VSS 50
rout RFOUT VSS 50
.param ramp=1e-6
.control
op
echo "x = 1"
.endc
.end
