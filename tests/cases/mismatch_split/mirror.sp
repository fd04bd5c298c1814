Degenerated NMOS mirror fed by an ideal reference
xdut in out vss block
iref 0 in 20u
vload out 0 {vdd}
vground vss 0 0
.option rshunt=1e15
