Noise figure of the LNA from a 50 ohm source at 290 K
xdut RFIN RFOUT VDD VSS lna
.include feed.inc

* SOURCE AND LOAD
* The load is noiseless, as a noise-figure meter corrects for its own.
vsource source 0 dc 0 ac 1
rsource source RFIN 50
rload RFOUT 0 50 noisy=0

.control
op

* SOURCE AT 290 K
* The source resistor is held at 290 K with dtemp from the bench temperature.
* ngspice 45 puts a resistor given temp= about 27 K above it in .noise, so
* that instance parameter is not used.
let source_dtemp = 16.85 - @rsource[temp]
alter rsource dtemp = source_dtemp

* NOISE FACTOR
* inoise is referred to the source's EMF, so F is its square over 4 k T0 Rs.
noise v(RFOUT) vsource lin 151 3.1e9 10.6e9
setplot noise1
let factor = inoise_spectrum^2 / (4 * 1.380649e-23 * 290 * 50)
let nf_max_db = 10 * log10(vecmax(factor))
let nf_avg_db = 10 * log10(mean(factor))
echo "nf_max_db = $&nf_max_db"
echo "nf_avg_db = $&nf_avg_db"
.endc
.end
