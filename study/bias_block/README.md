# Bias block over corners and crossings

cells/bias.spice holds the LNA's bias block at transistor level. It contains a current reference with a small temperature coefficient, a cascoded NMOS mirror that sinks a copy of the reference current through RREF, and a servo amplifier that drives VG1, through an RC filter and RG1, until the drain of M2 sits as far below VDD as srv_ref. The stack therefore carries the current at which RD2 and LD2 drop what RREF drops. This study runs the block inside the bench DUT cells/stack_dc.spice at every locked corner and crossing, and records the seven attempts of two rounds. The second round's design is attempt 7.

## Circuit

| block | devices | notes |
| --- | --- | --- |
| reference core | N1 (10u/1u), N2 (8 x N1), R1 40 and R2A, R2B 100 rppd units each | Branch A is N1 with R2A beside it, branch B is R1 into N2 with R2B beside it. The current is dVGS/R1 (rises with temperature) plus VGS/R2 (falls). |
| reference amplifier | PMOS pair 8u/2u, NMOS mirror load 8u/8u, N7 8u/8u driving the PMOS gate line | Holds ref_a and ref_b equal. A 60 um x 60 um cap_cmim compensates it. |
| PMOS mirrors | 4u/4u, 4 fingers per leg | Long and wide, so that the copy into the NMOS mirror stays saturated at ss and 1.14 V. |
| start-up | two long PMOS pull-ups, sense NMOS on ref_a, injector on the PMOS gate line | Pulls the core out of its zero-current state. In the wanted state the sense device holds the injector off. |
| NMOS mirror and servo level | stacked diodes 8u/1u over 2u/16u, cascoded sink, RREF 33 units | srv_ref sits as far below VDD as the drain of M2 at the design current. |
| stack sense | 20 rppd units and a 20 um x 20 um cap_cmim to VDD | Reads the drain of M2 and keeps the RF off the servo. |
| servo amplifier | NMOS pair 3u/6u, PMOS loads 16u/0.5u, PMOS second stage with a 50 um x 50 um Miller cap | The loop runs through the gate filter, RG1 and M1, so the Miller cap sets a pole well below the filter's. |
| gate filter | 20 rppd units and two 20 um x 20 um cap_cmim | Filtered servo output, carried to M1 through RG1. |

Every resistor is a count of one rppd segment (w = 1 um, l = 2 um), typed out by cells/chains.tcl below the hand-written part. The bias block's own current is 0.039 mA at ff_hot.

cells/stack_dc.spice carries M1 (160 um), M2 (240 um, body at VSS), RG1 and RG2, RD2 as 27 rppd units in parallel, and three catalogue spirals in the spiral model: LD1 is spiral_3_100 (2.53 ohm at typ), the largest leaf that passes the self-resonance rule, LS1 is spiral_1_100 (0.68 ohm) and LD2 is spiral_2_120 (1.75 ohm), the leaves nearest to the 6.0 mA design of the gain feasibility note. Each spiral's R follows the TopMetal2 sheet of the res corner (7, 11 and 15 mohm/sq). The sizer may choose other leaves, and the table must then be run again.

## What was run

`study/bias_block/run.sh` ran on 2026-12-24 with eight workers in 4 min 3 s. It runs `corner.sp` (second round) and `attempts/corner_first.sp` (first round) through scripts/bench.tcl, one ngspice thread and one folder a run, and writes the results in results/, the summary in summary.txt and the sizer's table in data/bias_table.tcl. Every figure below is taken from that summary or from the split files in results/. The test file tests/bias_study.test runs the script again and requires equal files.

- Eleven grids of 19 points each: tt at -40 C, 27 C and 85 C, and ss and ff with wcs and bcs rppd at -40 C and 85 C and at 1.14 V and 1.26 V. They are attempts 1 to 7, attempt 3 with R2 of 80 and 120 units, and attempt 7 with RREF of 30 and 36 units.
- 20 fixed-seed mismatch samples (seeds 1 to 20): attempt 3 at tt and ff_hot, attempts 4, 5 and 6 at tt, and attempt 7 at tt, ff_hot, ff_cold and the 1.26 V crossing with the highest current of its grid, ss, bcs, 85 C.
- The mismatch split of attempts 4 to 7 at tt by scripts/mismatch_split.tcl with the groups of groups.txt.
- benches/startup.sp at the 19 points with ramps of 100 ns and 10 ms, on attempt 7 and on a copy without its start-up branch.

The figure "least VDS - vdss in the bias block" is the least of |VDS| - |vdss| over every gain and mirror device. Diode-connected devices and the start-up branch are left out, because a diode can't leave saturation and the start-up devices sit in triode or off by design.

## Stack current of attempt 7

| point | stack (mA) | bias (mA) | VDS1 - vdss1 (mV) | servo error (mV) | VG1 (mV) | least VDS - vdss in the bias block (mV) |
| --- | ---: | ---: | ---: | ---: | ---: | ---: |
| ss_hot | 5.500 | 0.040 | 197.0 | 0.00 | 703.0 | 19.1 |
| ff_cold | 5.734 | 0.040 | 385.0 | -0.07 | 634.1 | 38.4 |
| ff_hot | 5.688 | 0.039 | 414.1 | -0.14 | 571.1 | 22.4 |
| ss, bcs, 85 C, 1.26 V (highest at 1.26 V) | 7.121 | 0.049 | 276.1 | -0.03 | 729.0 | 32.8 |
| ss, bcs, -40 C, 1.14 V (least VDS1 margin) | 6.874 | 0.048 | 149.7 | 0.07 | 777.8 | 19.9 |
| ff, wcs, 85 C, 1.14 V (lowest at 1.14 V) | 4.321 | 0.031 | 335.6 | -0.12 | 545.5 | 13.8 |

The design current, the stack current at tt, is 5.631 mA. The servo error is the sensed drain of M2 against srv_ref, the second round's counterpart of the first round's copy error between VDS(MB1) and VDS1.

| check | limit | attempt 7 |
| --- | --- | --- |
| worst servo error | 20 mV | 0.154 mV (ff, wcs, 85 C, 1.26 V) |
| least VDS1 - vdss1 (DR14) | 100 mV | 149.66 mV (ss, bcs, -40 C, 1.14 V) |
| worst current at -40 C against 85 C (DR15) | 5% | 4.03% (ff, wcs, 1.26 V) |
| bias block's own current at ff_hot | 0.25 mA | 0.039 mA |
| least VDS - vdss in the bias block | 0 mV | 11.91 mV (ff, wcs, 85 C, 1.26 V) |
| s, highest at 1.26 V over lowest at 1.14 V | 1.25 (plan) | 1.648, not met |

The spread splits into rppd 1.312, MOS corner 1.246, temperature 1.000 and supply 1.009. The rppd part is larger than the first round's 1.226 because the stack now carries the current that RREF sets through RD2 and LD2 together. RREF and RD2 are made of the same segment, so their ratio holds, but LD2's TopMetal2 spreads 7 to 15 mohm/sq, which adds about 4% between wcs and bcs. The first round's bench DUT held the spirals at fixed resistances and its replica copied them in rppd, so it showed neither this nor the 5% to 7% by which its table moved (DR23).

## Table shape

The plan designs for the shape of the table against ff_hot, the worst gain case at the locked corners, rather than for s. shape_high is the highest stack current at 1.26 V, crossings included, over ff_hot's, and shape_low the lowest at 1.14 V over ff_hot's.

| attempt | shape_high | highest at 1.26 V | shape_low | lowest at 1.14 V |
| --- | ---: | --- | ---: | --- |
| 1 | 1.239 | ss, bcs, 85 C | 0.812 | ff, wcs, 85 C |
| 2 | 1.207 | ss, bcs, 85 C | 0.813 | ff, wcs, 85 C |
| 3 | 1.247 | ss, bcs, 85 C | 0.812 | ff, wcs, 85 C |
| 3 with R2 of 80 | 1.282 | ss, bcs, -40 C | 0.812 | ff, wcs, 85 C |
| 3 with R2 of 120 | 1.225 | ss, bcs, 85 C | 0.812 | ff, wcs, -40 C |
| 4 | 1.248 | ss, bcs, 85 C | 0.759 | ff, wcs, 85 C |
| 5 | 1.087 | ss, bcs, 85 C | 0.743 | ff, wcs, -40 C |
| 6 | 1.087 | ss, bcs, 85 C | 0.740 | ff, wcs, -40 C |
| 7 | 1.252 | ss, bcs, 85 C | 0.760 | ff, wcs, 85 C |

In every attempt the highest 1.26 V case is the slow MOS corner with the low rppd corner, because both terms of the long-channel reference rise at ss. Only the short-channel core of attempts 5 and 6 brings it within 9% of ff_hot.

## Mismatch split

scripts/mismatch_split.tcl steps a series source at the gate of every MOS device and in every rppd chain by 1 mV in both directions, and combines the sensitivity of the stack current with each device's sigma from the kit's mismatch model (threshold, current factor, width and length, the last three referred to the gate through gm/ID). The rppd chains take the r3_cmc mismatch of every unit. The table gives the predicted sigma of each group at tt against the 20 samples at tt of the same attempt.

| group | attempt 4 | attempt 5 | attempt 6 | attempt 7 |
| --- | ---: | ---: | ---: | ---: |
| reference core | 1.33% | 7.63% | 3.68% | 1.34% |
| its resistors | 0.19% | 0.23% | 0.47% | 0.18% |
| reference amplifier | 3.01% | 2.07% | 0.72% | 1.05% |
| PMOS mirrors | 0.66% | 0.94% | 0.69% | 0.66% |
| NMOS mirror and cascodes | 1.37% | 1.31% | 0.41% | 0.44% |
| RREF against RD2 | 0.30% | 0.31% | 0.31% | 0.30% |
| servo amplifier | 2.37% | 2.27% | 2.01% | 2.08% |
| M1 and M2 | 0.01% | 0.00% | 0.08% | 0.01% |
| start-up | 0.03% | 0.17% | 0.79% | 0.07% |
| predicted sigma | 4.35% | 8.39% | 4.43% | 2.83% |
| 20 samples at tt | 5.08% | 9.66% | 4.36% | 3.66% |

The samples lie 0.98 to 1.29 times the prediction, and tests/bias_study.test holds every attempt within 0.67 to 1.5. Twenty samples leave a sigma uncertain by about 16%, and the prediction is linear and leaves out the reverse short-channel effect of the length draw of 0.13 um devices, which the split script understates by 1.2 to 2.6 times. The replica's MB1 and MB2 are gone, and M1 and M2 now sit inside the servo loop, so their mismatch no longer reaches the current.

The largest single terms of attempt 7 are the servo's PMOS loads (1.31% and 1.27%), N1 (1.30%) and the servo pair (0.71% each). The servo regulates a drop of about 0.13 V across RD2 and LD2, so 1 mV of its offset moves the stack current by 0.76%. Its loads are short and in weak inversion (gm/ID 25.7) to leave the pair its VDS, and that ratio of gm to the pair's multiplies their offset. In probes outside the script, wider loads drove the pair's VDS below vdss at ss and 1.14 V (-82 mV with 32u/0.5u loads, because the second stage then sits at another current density than the loads), and so did a larger pair (-95 mV with 4u/4u). Attempt 7 took the area where the headroom allowed it: the reference amplifier's loads from 2u/2u to 8u/8u (3.01% to 1.05%), the NMOS mirror from 1u/4u to 2u/16u (1.37% to 0.44%), and the servo pair from 2u/4u to 3u/6u. In a probe outside the script, a reference core of four times the area at the same density (N1 with four fingers, R1 and R2 a quarter) kept its reference loop ringing at the hot corners after the 100 ns ramp even with a 50 um cap, so the core stays at 10u/1u.

| attempt 7, 20 samples | mean | sigma / mean | least | greatest | worst ratio |
| --- | ---: | ---: | ---: | ---: | ---: |
| tt | 5.615 mA | 3.66% | 5.175 mA (seed 3) | 5.910 mA (seed 5) | 1.0495 |
| ff_hot | 5.666 mA | 4.10% | 5.150 mA (seed 3) | 6.006 mA (seed 5) | 1.0560 |
| ff_cold | 5.722 mA | 3.98% | 5.249 mA (seed 3) | 6.049 mA (seed 5) | 1.0548 |
| ss, bcs, 85 C, 1.26 V | 7.097 mA | 3.42% | 6.562 mA (seed 3) | 7.432 mA (seed 5) | 1.0437 |

The worst ratio is the greatest sample over the nominal run at that point. The plan's 1.5% is not met.

## Highest design current

summarize.tcl reads attempt 7 at RREF of 30, 33 and 36 units (design currents 5.120, 5.631 and 6.142 mA) and holds two rules, each linear in the design current between the grids:

- Pdc at every 1.26 V point, VDD times the stack current with that point's worst ratio plus the bias block's current, at most 9.7 mW. A 1.26 V point without its own samples takes the greatest ratio of those sampled, 1.0560 (ff_hot).
- VDS1 at least 100 mV above vdss1 at every point.

The highest design current is 5.796 mA at tt, bound by Pdc at ss, bcs, 85 C, 1.26 V, where the stack carries 1.265 times the design current. ff_hot then carries 5.853 mA. The headroom does not bind: the least VDS1 margin is 132.9 mV at ss, bcs, -40 C, 1.14 V even at RREF of 36 units. That is the current that the gain study and the sizer start from. It is 2.9% above the 5.69 mA that the first round allowed ff_hot for its worst sample (DR21), and well below the plan's 7.26 mA, because the crossing still runs 25% above ff_hot.

The same arithmetic on attempt 6, whose shape_high is 1.087, with its tt worst ratio of 1.0848 for the crossing and 0.17 mA of bias current, would allow about 6.4 mA at ff_hot. It was not swept, and its reference amplifier's tail leaves saturation at ss and 1.14 V, so it is not a design.

## Start-up

With the start-up branch, attempt 7 starts at every one of the 19 points on both ramps, with startup_ratio from 0.999999 to 1.00015. The 100 ns ramp settles within 1% after at most 7.7 us. On the 10 ms ramp the supply current follows the ramp, so it lies within 1% of its final value only near the end of the ramp.

Without the branch (results/no_startup.txt) the 100 ns ramp leaves the block off or in a wrong state at all 19 points. On the 10 ms ramp it stays off or wrong at 9 points, among them ff_cold (startup_ratio 0.029), so the slow-ramp fault now fails at a locked corner, which the first round's block did not.

## Attempts

| attempt | deck | s | shape_high | sigma at tt | fails |
| --- | --- | ---: | ---: | ---: | --- |
| 1 | attempts/attempt1.spice, replica, mirrors of 2u/2u | 1.525 | 1.239 | | VDS1 margin 94.2 mV, servo pair 12.4 mV below vdss |
| 2 | attempts/attempt2.spice, replica, PMOS mirrors of 1u/8u | 1.485 | 1.207 | | the PMOS copy, the tail and N7 of the reference amplifier and the servo pair leave saturation (137.6 mV below vdss) |
| 3 | attempts/attempt3.spice, replica, PMOS mirrors of 4u/4u | 1.535 | 1.247 | 4.28% | s only |
| 3 with R2 of 80 | attempts/r2_80.spice | 1.579 | 1.282 | | VDS1 margin 68.1 mV, -40 C against 85 C 8.45% |
| 3 with R2 of 120 | attempts/r2_120.spice | 1.509 | 1.225 | | -40 C against 85 C 6.14% |
| 4 | attempts/attempt4.spice, attempt 3's reference on the stack sense | 1.644 | 1.248 | 5.08% | s, sigma |
| 5 | attempts/attempt5.spice, short-channel constant-gm core | 1.464 | 1.087 | 9.66% | reference amplifier's tail 66.2 mV below vdss at ss, bcs, -40 C, 1.14 V, sigma |
| 6 | attempts/attempt6.spice, attempt 5's core at four times its area | 1.469 | 1.087 | 4.36% | reference amplifier's tail 83.0 mV below vdss at ss, bcs, -40 C, 1.14 V, sigma |
| 7 | cells/bias.spice, attempt 4 with the mismatch split's largest areas | 1.648 | 1.252 | 3.66% | s, sigma |

Attempts 1 to 3 are the first round, on its bench DUT (attempts/stack_first.spice, the spirals as stated resistances of 23, 6 and 3 ohm) with a replica of the stack. Attempt 1 held the reference and the replica, but its short servo pair ran out of VDS at ff and 85 C, and its current left too little VDS1 at ss with bcs in the cold. Attempt 2 lengthened every mirror for matching, and its PMOS mirror then needed 1.05 V of VSG at ss, so the copy into the NMOS mirror fell into triode at 1.14 V. Attempt 3 widened the PMOS mirrors to 4u/4u and resized the servo amplifier. The re-weightings of R2 showed the trade that stops the first round: a smaller R2 adds to the CTAT term and the MOS part rises, a larger R2 lowers it but the temperature part grows past the 5% drift rule. Both terms of that reference rise at ss, so the MOS part can only be traded against temperature.

Attempt 4 replaces the replica by the stack sense and keeps attempt 3's reference. The compensation had to grow with the loop through M1. In a probe outside the script, attempt 3's 10 um Miller cap with a 100-unit sense filter let the stack swing between about 0.5 mA and 19 mA after the 100 ns ramp, and the 50 um cap with a 20-unit filter settled it. With the sense, VDS1 no longer needs a copy, the bias block's own current falls from 0.18 mA to 0.04 mA, and the VDS1 margin at the slow cold crossing rises to 149 mV because the catalogue's spirals drop less than the stated 9 ohm of LD1 and LS1.

Attempt 5 takes the constant-gm core of short-channel devices (N1 1.2u/0.13u, N2 8 times, R1 24 and R2 100 units). In probes of the reference alone, the core's current ran 3% to 7% high at ff while VGS/R2 ran 19% to 25% high at ss, so with R1 and R2 set for the 5% drift rule shape_high falls to 1.087. The short-channel devices are strongly inverted to get that, so they are small and carry the whole sigma: N1 alone gives 7.3% (9.9 mV of threshold sigma on 0.16 um2). Their VGS also rises at ss and -40 C until the PMOS-input amplifier's tail leaves saturation at 1.14 V. Attempt 6 puts four cores in parallel with a quarter of R1 and R2, which halves the core's sigma (3.7%) at 0.17 mA of bias current, and leaves the tail 83 mV below vdss. A probe outside the script with an NMOS-input amplifier found the tail of that amplifier below vdss at the hot corners and, with its own tail bias, a second operating point near 25 mA, so it was not taken further. At the same current density, 1% of sigma from the core would need about 60 times attempt 5's area and current in proportion, which the 0.25 mA budget of the bias block does not hold.

Attempt 7 keeps attempt 4's reference and puts area where the split found the largest terms and the headroom allowed it (Mismatch split, above). It meets every check but s and sigma, and it is cells/bias.spice.

In the kit's rppd model the head resistance of a segment does not follow the res corner, so a shorter segment would spread less between wcs and bcs. That gain rests on the model alone. A probe of the short-channel reference alone with 0.5 um segments (R1 of 72 to 120 and R2 of 300 to 400 units) raised shape_low to between 0.790 and 0.838, but gave shape_high of 1.074 to 1.142 with drifts of 3.6% to 10.3% from -40 C to 85 C, no better than the 2 um segment. shape_high pairs two bcs points, so a shorter segment does not move it, and no attempt uses one.

## Table for the sizer

data/bias_table.tcl is written by `summarize.tcl table` from results/attempt7.txt, its RREF sweep and its samples. It holds design_ma, for each point the stack current over design_ma, the bias block's own current, the VDS1 margin and, at the sampled points, the worst ratio, then s, shape_high, shape_low, the worst ratio for the points without samples, limit_ma and what binds it. The sizer scales the design current by changing RREF and reads every corner's current from these ratios.
