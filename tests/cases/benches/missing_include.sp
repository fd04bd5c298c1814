* a deck that includes a file that is not there
xdut RFIN RFOUT VDD VSS lna
vsupply VDD 0 {vdd}
vground VSS 0 0
rin RFIN VSS 50
rout RFOUT VSS 50
.include nowhere.inc
.control
op
echo "x = 1"
.endc
.end
