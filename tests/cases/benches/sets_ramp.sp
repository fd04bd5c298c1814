* a deck with its own ramp
xdut RFIN RFOUT VDD VSS lna
vsupply VDD 0 {vdd}
vground VSS 0 0
rin RFIN VSS 50
rout RFOUT VSS 50
.param ramp=1e-6
.csparam ramp_s={ramp}
.control
op
echo "ramp_s = $&ramp_s"
.endc
.end
