* VDD FEED
* lfeed is the lab's bond wire or probe (0 or 1 nH), with its 0.1 ohm.
vsupply supply 0 {vdd}
lfeed supply feed {lfeed}
rfeed feed VDD 0.1
vground VSS 0 0
.param lfeed=0
