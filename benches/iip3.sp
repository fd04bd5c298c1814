Two-tone third-order intercept of the LNA at 7.0 GHz and 7.1 GHz
xdut RFIN RFOUT VDD VSS lna
.include feed.inc

* TWO TONES
* Each tone brings pin_dbm of available power from 50 ohm, so its EMF
* amplitude is twice sqrt(2 Rs P).
.param pin_dbm=-40
.param tone_v={2 * sqrt(2 * 50 * 1e-3 * pow(10, pin_dbm / 10))}
vtone1 source middle dc 0 sin(0 {tone_v} 7.0e9)
vtone2 middle 0 dc 0 sin(0 {tone_v} 7.1e9)
rsource source RFIN 50
rload RFOUT 0 50

* POWERS AND TIMING
* Both powers lie in the weak-signal region, where each product's intercept
* does not move with power. Every tone and product is a multiple of 50 MHz,
* so the 20 ns window holds whole periods of each.
.param pin_low=-40 pin_high=-30
.param settle=10n window=20n step=1p
.csparam pin_low_dbm={pin_low}
.csparam pin_high_dbm={pin_high}
.csparam settle_s={settle}
.csparam window_s={window}
.csparam step_s={step}
.option reltol=1e-5

.control
let stop_s = settle_s + window_s
set stop_s = $&stop_s
set settle_s = $&settle_s
set window_s = $&window_s
set step_s = $&step_s
set intercepts = ( )
foreach pin $&pin_low_dbm $&pin_high_dbm
  alterparam pin_dbm = $pin
  reset
  tran $step_s $stop_s $settle_s $step_s
  linearize v(rfout)

  * TONES
  * The Hann window puts each tone and product in its own 50 MHz bin and
  * keeps a slow drift of the bias out of them.
  let weighted = v(rfout) * (0.5 - 0.5 * cos(2 * pi * (time - $settle_s) / $window_s))
  let tone_6g9 = mag(mean(weighted * exp(j(-2 * pi * 6.9e9) * time)))
  let tone_7g0 = mag(mean(weighted * exp(j(-2 * pi * 7.0e9) * time)))
  let tone_7g1 = mag(mean(weighted * exp(j(-2 * pi * 7.1e9) * time)))
  let tone_7g2 = mag(mean(weighted * exp(j(-2 * pi * 7.2e9) * time)))

  * INTERCEPTS
  * 2f1 - f2 is read against f1, and 2f2 - f1 against f2.
  let lower = $pin + 10 * log10(tone_7g0 / tone_6g9)
  let upper = $pin + 10 * log10(tone_7g1 / tone_7g2)
  set intercepts = ( $intercepts $&lower $&upper )
end

let iip3_dbm = min($intercepts[1], $intercepts[2])
let iip3_shift_db = max(abs($intercepts[3] - $intercepts[1]), abs($intercepts[4] - $intercepts[2]))
echo "iip3_dbm = $&iip3_dbm"
echo "iip3_shift_db = $&iip3_shift_db"
.endc
.end
