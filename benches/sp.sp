S-parameters and stability of the LNA between 50 ohm ports
xdut RFIN RFOUT VDD VSS lna
.include feed.inc

* PORTS
* Ideal 50 ohm ports, so the reference planes are the LNA's pins.
vport1 RFIN 0 dc 0 ac 1 portnum 1 z0 50
vport2 RFOUT 0 dc 0 ac 1 portnum 2 z0 50

.control

* BAND
* Linear, so the first and last points lie exactly on 3.1 GHz and 10.6 GHz.
sp lin 151 3.1e9 10.6e9
let s21_db = db(s_2_1)
let s21_min_db = vecmin(s21_db)
let s21_avg_db = 10 * log10(mean(mag(s_2_1)^2))
let s21_ripple_db = vecmax(s21_db) - s21_min_db
let s11_max_db = vecmax(db(s_1_1))
let s22_max_db = vecmax(db(s_2_2))
let s12_max_db = vecmax(db(s_1_2))
echo "s21_min_db = $&s21_min_db"
echo "s21_avg_db = $&s21_avg_db"
echo "s21_ripple_db = $&s21_ripple_db"
echo "s11_max_db = $&s11_max_db"
echo "s22_max_db = $&s22_max_db"
echo "s12_max_db = $&s12_max_db"

* STABILITY
* The log sweep ends at 29.5 GHz, so 30 GHz is added as a sweep of its own.
sp dec 100 0.1e9 30e9
let delta = mag(s_1_1 * s_2_2 - s_1_2 * s_2_1)
let rollett = (1 - mag(s_1_1)^2 - mag(s_2_2)^2 + delta^2) / (2 * mag(s_1_2 * s_2_1))
let k_log = vecmin(rollett)
let delta_log = vecmax(delta)
set k_log = $&k_log
set delta_log = $&delta_log
sp lin 1 30e9 30e9
let delta = mag(s_1_1 * s_2_2 - s_1_2 * s_2_1)
let rollett = (1 - mag(s_1_1)^2 - mag(s_2_2)^2 + delta^2) / (2 * mag(s_1_2 * s_2_1))
let k_min = min($k_log, vecmin(rollett))
let delta_max = max($delta_log, vecmax(delta))
echo "k_min = $&k_min"
echo "delta_max = $&delta_max"
.endc
.end
