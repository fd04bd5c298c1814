# Bias spread of a beta-multiplier reference

The LNA stack current is meant to come from a constant-gm (beta-multiplier) reference mirrored into MB1. The stack must carry about 6 mA at ss_hot and stay below about 7.5 mA at ff_hot, so the reference current may spread by at most about 1.25 to 1 between those corners. A plan review argued that a strong-inversion beta multiplier goes as 1/R squared and cannot meet this, and that a weak-inversion multiplier should be used instead. We drew both with kit devices and ran them at the locked corners.

## Circuits

Both references use the same topology. N1 is diode-connected, N2 is four times wider and has the rppd chain in its source, and P1 and P2 form a 1:1 PMOS mirror. The NMOS bodies are at VSS and the PMOS bodies at the supply. The resistor is a series chain of the project's rppd segment (w = 1 um, l = 2 um), each instance repeated rather than multiplied.

| device | (a) strong inversion | (b) weak inversion |
| --- | --- | --- |
| N1, diode | sg13_lv_nmos w=2u l=2u m=1 | sg13_lv_nmos w=10u l=0.5u m=20 |
| N2, degenerated | sg13_lv_nmos w=2u l=2u m=4 | sg13_lv_nmos w=10u l=0.5u m=80 |
| P1, P2 | sg13_lv_pmos w=4u l=1u m=4 | sg13_lv_pmos w=4u l=1u m=4 |
| rppd chain | 15 segments, 8.76 kohm at tt | 7 segments, 4.09 kohm at tt |
| N1 gm/Id at tt | 6.0 /V | 29.8 /V |

The gm/Id of N1 stays between 4.1 /V and 7.9 /V in (a) and between 24 /V and 38 /V in (b) over every run, so the two variants sit in the intended regions throughout.

Neither reference has a start-up branch. The wanted state is selected with a `.nodeset` on the two gate nodes, and every run was checked to settle with a reference current above 12 uA. The reference current is the drain current of N2, which is the current in the rppd chain.

## What was run

`run.sh` writes a corner header for each run, copies the deck and the kit's `.spiceinit` into its own folder under build/study/bias_spread/, and runs one `.op` per corner. It then prints the table and ratios below into build/study/bias_spread/summary.txt. The deck also contains two resistor probes at 0.1 V (one segment and one 20 um long body) to read the rppd corner spread directly.

| run | MOS | rppd | temperature | VDD |
| --- | --- | --- | --- | --- |
| tt | tt | res_typ | 27 C | 1.20 V |
| ss_hot | ss | res_wcs | 85 C | 1.14 V |
| ff_hot | ff | res_bcs | 85 C | 1.26 V |
| ff_cold | ff | res_bcs | -40 C | 1.26 V |
| hot_ss_bcs_1v14, hot_ss_wcs_1v26, hot_ss_bcs_1v26 | ss | as named | 85 C | as named |
| hot_ff_wcs_1v14, hot_ff_bcs_1v14, hot_ff_wcs_1v26 | ff | as named | 85 C | as named |

The six hot_ runs complete the 2 x 2 x 2 set of MOS, rppd and VDD corners at 85 C, so the ss_hot to ff_hot ratio can be split into its parts.

## Results

Reference current (drain current of N2) per corner:

| run | (a) strong | (b) weak |
| --- | --- | --- |
| tt | 17.60 uA | 13.99 uA |
| ss_hot | 19.31 uA | 14.25 uA |
| ff_hot | 27.16 uA | 19.86 uA |
| ff_cold | 15.42 uA | 12.82 uA |
| hot_ss_bcs_1v14 | 25.70 uA | 16.87 uA |
| hot_ss_wcs_1v26 | 20.11 uA | 14.98 uA |
| hot_ss_bcs_1v26 | 26.85 uA | 17.76 uA |
| hot_ff_wcs_1v14 | 19.71 uA | 16.17 uA |
| hot_ff_bcs_1v14 | 26.20 uA | 19.10 uA |
| hot_ff_wcs_1v26 | 20.40 uA | 16.79 uA |

Ratios, each taken between the two runs named:

| ratio | runs | (a) strong | (b) weak |
| --- | --- | --- | --- |
| ff_hot / ss_hot | ff_hot, ss_hot | 1.406 | 1.394 |
| rppd only, bcs / wcs (ss, 1.14 V) | hot_ss_bcs_1v14, ss_hot | 1.331 | 1.184 |
| rppd only, bcs / wcs (ff, 1.26 V) | ff_hot, hot_ff_wcs_1v26 | 1.331 | 1.183 |
| MOS only, ff / ss (wcs, 1.14 V) | hot_ff_wcs_1v14, ss_hot | 1.021 | 1.135 |
| MOS only, ff / ss (bcs, 1.26 V) | ff_hot, hot_ss_bcs_1v26 | 1.012 | 1.118 |
| VDD only, 1.26 V / 1.14 V (ss, wcs) | hot_ss_wcs_1v26, ss_hot | 1.041 | 1.051 |
| MOS and VDD together (wcs) | hot_ff_wcs_1v26, ss_hot | 1.056 | 1.178 |
| highest / lowest over tt, ss_hot, ff_hot, ff_cold | all four | 1.761 | 1.549 |

rppd corner spread at 85 C, read from the resistor probes in runs ss_hot (res_wcs) and ff_hot (res_bcs):

| resistor | res_wcs | res_bcs | ratio |
| --- | --- | --- | --- |
| one segment, w = 1 um, l = 2 um | 637.7 ohm | 533.8 ohm | 1.195 |
| one body, w = 1 um, l = 20 um | 5782 ohm | 4743 ohm | 1.219 |

## Discussion

The figure of 1.22 in functionsizer architecture (Circuit, Bias) is the sheet-resistance ratio (286 / 234 ohm per square) and holds for a long body. The contact head resistance of the rppd model does not change with the corner, so the project's short segment spreads only 1.195 to 1. That leaves a factor of 1.046 for everything else if the stack is to stay inside 1.25 to 1.

In strong inversion the resistor corner alone moves the current by 1.331, which is the chain ratio raised to the power 1.61 rather than 2. The review's 1.49 therefore overstates this part, but the conclusion stands. The MOS corner and the supply each add a few percent instead of cancelling, and ff_hot / ss_hot comes to 1.406. From 6 mA at ss_hot that is 8.4 mA at ff_hot, or 10.6 mW at 1.26 V before the bias current, against the 10 mW limit. The review gave 8.9 mA and 11.3 mW.

The weak-inversion variant does what the review expected of the resistor part, which falls to 1.18 and nearly follows 1/R. Its MOS corner part, however, grows to 1.12 to 1.14, and the supply part is 1.05. The total ff_hot / ss_hot is 1.394, no better than strong inversion for this case. Note that a weak-inversion reference is close to PTAT, and ff_cold carries 0.65 times the ff_hot current, which widens the four-corner spread to 1.55.

## Conclusion

- The review's case holds. A beta-multiplier reference set by rppd gives 1.41 to 1 between ss_hot and ff_hot (runs ss_hot, ff_hot), well above 1.25 to 1, with a Pdc of about 10.6 mW at ff_hot from 6 mA at ss_hot.
- The review's numbers are too high. The rppd segment spreads 1.195 rather than 1.22, and the strong-inversion current goes as R to the power 1.6, not 2.
- The suggested weak-inversion multiplier does not meet 1.25 to 1 either, as drawn here (1.39). Its resistor part is 1.18, but its MOS corner part rises to about 1.13.
- Neither variant meets the spread. Any reference whose current is set by one rppd must keep its MOS and supply dependence together below about 1.046.

## Not run

- No mismatch or Monte Carlo samples. The weak-inversion variant is expected to be the more sensitive of the two, because its degeneration voltage is only 57 mV to 74 mV.
- No start-up branch and no start-up transient. The zero-current state was avoided only by `.nodeset`.
- No mirror into MB1 and no stack. The ratios assume MB1 copies the reference without adding a corner dependence of its own.
- No cascodes, and the drain voltages of N1 and N2 are not matched. The review's second suggestion was not tried.
- No other temperatures, no ss or ff crossings other than the 85 C set above, and no layout parasitics. The cap_cmim corner was not loaded because the references contain no capacitors.
