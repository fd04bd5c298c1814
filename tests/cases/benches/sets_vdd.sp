* a deck that sets the supply itself
xdut RFIN RFOUT VDD VSS lna
vsupply VDD 0 {vdd}
vground VSS 0 0
rin RFIN VSS 50
rout RFOUT VSS 50
.param vdd=1.2
.control
op
echo "x = 1"
.endc
.end
