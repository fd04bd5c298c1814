# Bias block over corners and crossings

cells/bias.spice holds the LNA's bias block at transistor level. It contains a current reference with a small temperature coefficient, a cascoded NMOS mirror, the servo-held replica of the M1/M2 stack and an RC filter that drives VG1. This study runs it inside the bench DUT cells/stack_dc.spice at every locked corner and crossing, and records the three attempts made toward the plan's spread.

## Circuit

| block | devices | notes |
| --- | --- | --- |
| reference core | N1 (10u/1u), N2 (8 x N1), R1 40 and R2A, R2B 100 rppd units each | Branch A is N1 with R2A beside it, branch B is R1 into N2 with R2B beside it. The current is dVGS/R1 (rises with temperature) plus VGS/R2 (falls). |
| reference amplifier | PMOS pair 8u/2u, NMOS mirror load, N7 driving the PMOS gate line | Holds ref_a and ref_b equal. A 30 um x 30 um cap_cmim compensates it. |
| PMOS mirrors | 4u/4u, 4 fingers per leg | Long and wide, so that the copy into the NMOS mirror stays saturated at ss and 1.14 V. |
| start-up | two long PMOS pull-ups, sense NMOS on ref_a, injector on the PMOS gate line | Pulls the core out of its zero-current state. In the wanted state the sense device holds the injector off. |
| NMOS mirror and servo level | stacked diodes, cascoded sink, RREF 31 units | srv_ref sits as far below VDD as the drain of M2 at the design current. |
| replica | MB2 (3 x 2u/0.13u, gate at VDD) over MB1 (2 x 2u/0.13u), RD2, LD1 and LS1 scaled by 40 | MB1 and MB2 are M1 and M2 over 40. |
| servo amplifier | NMOS pair 2u/4u, PMOS loads 16u/0.5u, PMOS second stage with a Miller cap | Its inputs sit about 0.13 V below VDD, so the loads are wide and short to leave the pair its VDS. |
| gate filter | 20 rppd units and two 20 um x 20 um cap_cmim | Filtered gate voltage of MB1, carried to M1 through RG1. |

Every resistor is a count of one rppd segment (w = 1 um, l = 2 um), typed out by cells/chains.tcl below the hand-written part. The bias block's own current is about 0.18 mA.

## What was run

`study/bias_block/run.sh` ran on 2026-12-24 with six workers. It runs `corner.sp` through scripts/bench.tcl (one ngspice thread and one folder a run) and writes the results in results/, the summary in summary.txt and the sizer's table in data/bias_table.tcl. Each figure below is taken from that summary. The test file tests/bias_study.test runs the script again and requires equal files.

- Five decks over 19 points each: tt at -40 C, 27 C and 85 C, and ss and ff with wcs and bcs rppd at -40 C and 85 C and at 1.14 V and 1.26 V. The four locked corners are among them.
- 20 fixed-seed mismatch samples of attempt 3 at tt and at ff_hot.
- benches/startup.sp at the same 19 points with ramps of 100 ns and 10 ms, on attempt 3 and on a copy without its start-up branch.

The figure "least VDS - vdss in the bias block" is the least of |VDS| - |vdss| over every gain and mirror device. Diode-connected devices and the start-up branch are left out, because a diode can't leave saturation and the start-up devices sit in triode or off by design.

## Stack current of attempt 3

| point | stack (mA) | bias (mA) | VDS(MB1) - VDS1 (mV) | VDS1 - vdss1 (mV) | gate of MB1 (mV) | least VDS - vdss in the bias block (mV) |
| --- | ---: | ---: | ---: | ---: | ---: | ---: |
| tt, 27 C, 1.2 V | 5.675 | 0.182 | -6.6 | 256.7 | 682.7 | 31.7 |
| ss_hot | 5.735 | 0.181 | -10.4 | 162.5 | 724.3 | 26.7 |
| ff_cold | 5.568 | 0.182 | -3.1 | 349.5 | 648.6 | 41.7 |
| ff_hot | 5.551 | 0.180 | -2.8 | 377.9 | 586.3 | 42.2 |
| ss, bcs, 85 C, 1.26 V (highest at 1.26 V) | 6.922 | 0.225 | -3.7 | 231.2 | 748.0 | 41.1 |
| ss, bcs, -40 C, 1.14 V (least VDS1 margin) | 6.665 | 0.217 | -3.8 | 106.5 | 796.1 | 27.3 |
| ff, wcs, 85 C, 1.14 V (lowest at 1.14 V) | 4.509 | 0.143 | -8.4 | 308.0 | 562.7 | 28.6 |

summary.txt holds all 19 points. At the locked corners the stack current stays within 5.55 mA to 5.74 mA, because they pair the slow MOS corner with the high rppd corner and the fast one with the low. The crossings pair them the other way, and they set the spread.

| check | limit | attempt 3 |
| --- | --- | --- |
| worst copy error, VDS(MB1) against VDS1 (DR14) | 20 mV | 10.58 mV (ss, wcs, 85 C, 1.26 V) |
| least VDS1 - vdss1 (DR14) | 100 mV | 106.48 mV (ss, bcs, -40 C, 1.14 V) |
| worst current at -40 C against 85 C (DR15) | 5% | 3.72% (ff, wcs, 1.26 V) |
| bias block's own current at ff_hot | 0.25 mA | 0.180 mA |
| least VDS - vdss in the bias block | 0 mV | 26.71 mV (ss_hot) |
| s, highest at 1.26 V over lowest at 1.14 V | 1.25 (plan) | 1.535, not met |

The spread splits into rppd 1.226, MOS corner 1.245, temperature 1.000 and supply 1.005, taken in steps from the lowest point to the highest. The supply part is small because every mirror device is saturated.

The op bench on cells/stack_dc.spice, run through scripts/bench.tcl as in the project's README, prints pdc_mw of 7.03 mW at tt and 7.22 mW at ff_hot. At the highest point of the table (6.922 mA of stack and 0.225 mA of bias current at 1.26 V) the supply would deliver about 9.0 mW, below the specification's 10 mW.

## Mismatch

| corner | samples | mean | sigma / mean | least | greatest |
| --- | ---: | ---: | ---: | ---: | ---: |
| tt | 20 | 5.559 mA | 4.28% | 5.126 mA (seed 12) | 6.077 mA (seed 9) |
| ff_hot | 20 | 5.424 mA | 4.51% | 4.956 mA (seed 3) | 5.929 mA (seed 9) |

The plan asks for a sigma below 1.5%, and this is not met. A probe outside the script, with MB1 and MB2 four times wider and the replica resistors a quarter, still gave 3.77% at tt over the same 20 seeds, so the replica is not the main source. The split between the reference core, its amplifier and the servo amplifier's offset is not measured yet. The servo's offset acts on a drop of about 0.13 V, so 1 mV of offset moves the stack current by about 0.8%.

## Start-up

With the start-up branch, every one of the 19 points starts on both ramps, with startup_ratio from 0.999999 to 1.00022. The 100 ns ramp settles within 1% after at most 2.9 us. On the 10 ms ramp the supply current follows the ramp, so it lies within 1% of its final value only near the end of the ramp (at most 9.33 ms).

The start-up branch is not free of current in the wanted state. Its two pull-ups always conduct, and they carry 0.18 uA to 0.48 uA into the sense device (figure pullup_na of corner.sp, least at ss, bcs, 85 C, 1.14 V and greatest at ff, wcs, -40 C, 1.26 V). That is at most 0.3% of the bias block's own current. The injector still carries up to 11.0 nA at ff, 85 C and 1.26 V (figure startup_na), 0.16% of the 6.8 uA reference current. Both figures come from the same run and are not kept in results/.

Without the branch (results/no_startup.txt), the 100 ns ramp leaves the block off or in a wrong state at all 19 points. On the 10 ms ramp it still starts at 13 points, the four locked corners among them, and stays off at ss at -40 C (both rppd corners and supplies), at ff with wcs at -40 C and 1.14 V, and at tt at -40 C. The test startup-fault-slow-ramp, which asks for a failure at a locked corner on the slow ramp, is therefore a listed miss.

## Attempts toward s of 1.25

| attempt | deck | s | rppd | MOS | temperature | supply | fails |
| --- | --- | ---: | ---: | ---: | ---: | ---: | --- |
| 1 | attempts/attempt1.spice, mirrors of 2u/2u | 1.525 | 1.224 | 1.236 | 1.000 | 1.008 | VDS1 margin 94.2 mV, servo pair 12.4 mV below vdss |
| 2 | attempts/attempt2.spice, PMOS mirrors of 1u/8u | 1.485 | 1.220 | 1.119 | 1.000 | 1.087 | the PMOS copy, the tail and N7 of the reference amplifier and the servo pair leave saturation (137.6 mV below vdss at ss, bcs, 85 C, 1.14 V) |
| 3 | cells/bias.spice, PMOS mirrors of 4u/4u, servo resized, RREF 31 | 1.535 | 1.226 | 1.245 | 1.000 | 1.005 | s only |
| 3 with R2 of 80 | typed out by chains.tcl | 1.579 | 1.227 | 1.271 | 1.004 | 1.008 | VDS1 margin 68.1 mV, -40 C against 85 C 8.45% |
| 3 with R2 of 120 | typed out by chains.tcl | 1.509 | 1.187 | 1.186 | 1.065 | 1.005 | -40 C against 85 C 6.14% |

Attempt 1 held the reference and the replica, but its short servo pair ran out of VDS at ff and 85 C, and its current left too little VDS1 at ss with bcs in the cold. Attempt 2 lengthened every mirror for matching. Its PMOS mirror then needed 1.05 V of VSG at ss, so the copy into the NMOS mirror fell into triode at 1.14 V. That took about 10% off the current at ss and the low supply, which is why its s is the lowest of the three. It is a supply dependence, not a cure, and it fails the wish that every device be saturated. Attempt 3 widened the PMOS mirrors to 4u/4u and resized the servo amplifier, so every gain device is saturated with at least 26.7 mV and the supply part falls to 1.005. RREF went from 33 to 31 units to bring the VDS1 margin above 100 mV.

The re-weightings show the trade that stops the spread. A smaller R2 adds to the CTAT term, and the MOS part rises to 1.271. A larger R2 lowers the MOS part to 1.186, but the temperature part grows to 1.065 and the cold-to-hot drift passes 5%. A probe with N1 and N2 at 3 um wide (denser, so VGS is larger) made the PTAT term stronger and the drift worse (15% to 24%).

The reason is that both terms of the reference rise at ss. VGS/R2 grows with the threshold, and dVGS/R1 grows with the lower mobility. So the MOS part can only be traded against temperature, never cancelled. Both terms also go as 1/R, so the rppd part stays near its own spread of 1.195 to 1.226. With rppd alone at 1.226, the plan's 1.25 leaves 2% for MOS corner, temperature and supply together. We take s = 1.535 as the best figure reached, and the sizer works with it from data/bias_table.tcl.

## Table for the sizer

data/bias_table.tcl is written by `summarize.tcl table` from results/attempt3.txt. It holds design_ma (the stack current at tt), for each point the stack current over design_ma and the bias block's own current, and s. The sizer scales the design current by changing RREF and reads every corner's current from these ratios.
