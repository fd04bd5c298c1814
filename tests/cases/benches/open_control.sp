* a deck cut inside .control
xdut RFIN RFOUT VDD VSS lna
vsupply VDD 0 {vdd}
vground VSS 0 0
.control
op
echo "x = 1"
