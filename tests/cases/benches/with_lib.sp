* a deck that loads models itself
xdut RFIN RFOUT VDD VSS lna
vsupply VDD 0 {vdd}
vground VSS 0 0
rin RFIN VSS 50
rout RFOUT VSS 50
.lib cornerMOSlv.lib mos_tt
.control
op
echo "x = 1"
.endc
.end
