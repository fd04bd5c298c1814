RF figures of the gain study at both feeds in one run
* Four copies of the LNA: a and b for S-parameters, na and nb for noise, the
* a copies fed through lfeed_a and the b copies through lfeed_b. Each copy has
* its own supply and feed, so they share nothing but ground, and the 4-port
* S-matrix holds the two 2-ports of benches/sp.sp in its diagonal blocks.
xa RFIN_A RFOUT_A VDD_A VSS lna
xb RFIN_B RFOUT_B VDD_B VSS lna
xna NIN_A NOUT_A NVDD_A VSS lna
xnb NIN_B NOUT_B NVDD_B VSS lna
vground VSS 0 0

* The kit's rppd chains can leave the first Newton step singular. 1e15 ohm
* from every node to ground lets the operating point converge without it, as
* in benches/op.sp.
.option rshunt=1e15
.param lfeed_a=0 lfeed_b=1e-9

* FEEDS
vsupply_a supply_a 0 {vdd}
lfeed_a supply_a feed_a {lfeed_a}
rfeed_a feed_a VDD_A 0.1
vsupply_b supply_b 0 {vdd}
lfeed_b supply_b feed_b {lfeed_b}
rfeed_b feed_b VDD_B 0.1
vnsupply_a nsupply_a 0 {vdd}
lnfeed_a nsupply_a nfeed_a {lfeed_a}
rnfeed_a nfeed_a NVDD_A 0.1
vnsupply_b nsupply_b 0 {vdd}
lnfeed_b nsupply_b nfeed_b {lfeed_b}
rnfeed_b nfeed_b NVDD_B 0.1

* PORTS
vport1 RFIN_A 0 dc 0 ac 1 portnum 1 z0 50
vport2 RFOUT_A 0 dc 0 ac 1 portnum 2 z0 50
vport3 RFIN_B 0 dc 0 ac 1 portnum 3 z0 50
vport4 RFOUT_B 0 dc 0 ac 1 portnum 4 z0 50

* NOISE SOURCES AND LOADS
vsource_a source_a 0 dc 0 ac 1
rsource_a source_a NIN_A 50
rload_a NOUT_A 0 50 noisy=0
vsource_b source_b 0 dc 0 ac 1
rsource_b source_b NIN_B 50
rload_b NOUT_B 0 50 noisy=0

.control
op
let source_dtemp = 16.85 - @rsource_a[temp]
alter rsource_a dtemp = source_dtemp
alter rsource_b dtemp = source_dtemp

* BAND
sp lin 151 3.1e9 10.6e9
let s21_min_db_a = vecmin(db(s_2_1))
let s11_max_db_a = vecmax(db(s_1_1))
let s22_max_db_a = vecmax(db(s_2_2))
let s21_min_db_b = vecmin(db(s_4_3))
let s11_max_db_b = vecmax(db(s_3_3))
let s22_max_db_b = vecmax(db(s_4_4))
echo "s21_min_db_a = $&s21_min_db_a"
echo "s11_max_db_a = $&s11_max_db_a"
echo "s22_max_db_a = $&s22_max_db_a"
echo "s21_min_db_b = $&s21_min_db_b"
echo "s11_max_db_b = $&s11_max_db_b"
echo "s22_max_db_b = $&s22_max_db_b"

* STABILITY
sp dec 100 0.1e9 30e9
let delta_a = mag(s_1_1 * s_2_2 - s_1_2 * s_2_1)
let k_a = (1 - mag(s_1_1)^2 - mag(s_2_2)^2 + delta_a^2) / (2 * mag(s_1_2 * s_2_1))
let delta_b = mag(s_3_3 * s_4_4 - s_3_4 * s_4_3)
let k_b = (1 - mag(s_3_3)^2 - mag(s_4_4)^2 + delta_b^2) / (2 * mag(s_3_4 * s_4_3))
let k_log_a = vecmin(k_a)
let k_log_b = vecmin(k_b)
let delta_log_a = vecmax(delta_a)
let delta_log_b = vecmax(delta_b)
set k_log_a = $&k_log_a
set k_log_b = $&k_log_b
set delta_log_a = $&delta_log_a
set delta_log_b = $&delta_log_b
sp lin 1 30e9 30e9
let delta_a = mag(s_1_1 * s_2_2 - s_1_2 * s_2_1)
let k_a = (1 - mag(s_1_1)^2 - mag(s_2_2)^2 + delta_a^2) / (2 * mag(s_1_2 * s_2_1))
let delta_b = mag(s_3_3 * s_4_4 - s_3_4 * s_4_3)
let k_b = (1 - mag(s_3_3)^2 - mag(s_4_4)^2 + delta_b^2) / (2 * mag(s_3_4 * s_4_3))
let k_min_a = min($k_log_a, vecmin(k_a))
let k_min_b = min($k_log_b, vecmin(k_b))
let delta_max_a = max($delta_log_a, vecmax(delta_a))
let delta_max_b = max($delta_log_b, vecmax(delta_b))
echo "k_min_a = $&k_min_a"
echo "k_min_b = $&k_min_b"
echo "delta_max_a = $&delta_max_a"
echo "delta_max_b = $&delta_max_b"

* NOISE FACTOR
noise v(NOUT_A) vsource_a lin 151 3.1e9 10.6e9
setplot previous
let nf_max_db_a = 10 * log10(vecmax(inoise_spectrum^2 / (4 * 1.380649e-23 * 290 * 50)))
echo "nf_max_db_a = $&nf_max_db_a"
noise v(NOUT_B) vsource_b lin 151 3.1e9 10.6e9
setplot previous
let nf_max_db_b = 10 * log10(vecmax(inoise_spectrum^2 / (4 * 1.380649e-23 * 290 * 50)))
echo "nf_max_db_b = $&nf_max_db_b"
.endc
.end
