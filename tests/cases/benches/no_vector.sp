* a vector that the circuit lacks
xdut RFIN RFOUT VDD VSS lna
vsupply VDD 0 {vdd}
vground VSS 0 0
rin RFIN VSS 50
rout RFOUT VSS 50

.control
op
let x = v(xdut.nowhere)
echo "x = $&x"
.endc
.end
