# Worst-case gain of the current-reuse LNA

This study searches the element values of the two-stage current-reuse LNA at transistor level for the highest lowest S21 over the four locked corners (tt, ss_hot, ff_cold, ff_hot) and both VDD feeds (0 and 1 nH), with every other binding row of the specification and M1's headroom held. At the design current that the bias table allows, 5.79 mA at tt, the best design found reaches a lowest S21 of 10.58 dB at ss_hot through the 1 nH feed with the study's own resistor model, and 10.37 dB at ff_hot through the 1 nH feed with kit rppd segments and cap_cmim plates. Every other row is met, most of them with almost no margin. The S21 row is therefore within reach of the topology, but only just, and the study leaves out effects that will take from those margins (Not modelled, below). The figures in this note come from the run of `study/gain/run.sh` recorded in study/gain/summary.txt and study/gain/results/.

## Circuit and model

The netlist is written by study/gain/design.tcl from a design file (study/gain/starts/) or a result. It is the two-stage current-reuse LNA: CIN and the series spiral LG1 into the gate of M1, LS1 from its source to VSS, RFB and CFB from the drain of M1 back to RFIN, LD1 from the source of M2 down to the drain of M1 with CO to VSS, C2 and LG2 into the gate of M2, whose gate sits at VDD through RG2, LD2 and RD2 from the drain of M2 to VDD, and COUT and LOUT in series to RFOUT. A damped decoupling array (CDEC in series with RDEC) sits between VDD and VSS.

| element | model in the search |
| --- | --- |
| M1, M2 | the kit's sg13_lv_nmos, fingers of 2 um at L = 0.13 um written as m=N of ng=1, as in cells/m1_array.spice |
| M2 in an isolated p-well (attempts 2 and 3) | body at its source, with the kit's isolbox under a well 3 um wider than the row on each side |
| LG1, LS1, LD1, LG2, LD2, LOUT | inductor2 of models/spiral.lib, each one entry of the spiral family |
| RFB, RD2, RDEC | ideal resistors scaled by the res corner's rppd sheet (234, 260 and 286 ohm/sq), with rppd's tc1 and tc2 |
| RG1, RG2 | nine rppd segments each, 5256 ohm at typ, as in cells/stack_dc.spice |
| CIN, CFB, C2, CO, COUT, CDEC | ideal capacitors scaled by the cap corner (0.9, 1.0, 1.1) |
| bias | an ideal servo that sets the stack current at DC only (below) |

The spiral family (study/gain/spiral_family.tcl) is written by study/gain/spirals.tcl from lib/spiral.tcl. It holds square TopMetal2 spirals of 1 to 6 turns, w of 3, 4, 5, 6, 8 and 10 um, s of 2 um and d from 20 um to 260 um in 10 um steps, with the catalogue leaves' 34 um leads, every crossing landing that fits inside d, and a self-resonance with LB grounded of at least 1.3 times the band's upper edge (13.78 GHz). Of the spirals within 2% of each other's L, only those that no other beats on both R and C are kept, 260 of 347. The family is a list for the search, not a catalogue of leaves. The spirals that the best design uses must still be drawn as leaves and signed off.

The stack current at each corner follows the bias block. The servo is a B source, limited to 0.3 V to 1.2 V, that drives VG1 through a 1 MH choke until the stack carries the design current times the ratio that data/bias_table.tcl gives for that corner (1.000, 0.9766, 1.0183 and 1.0100 at tt, ss_hot, ff_cold and ff_hot). A 1 F capacitor holds VG1 at every RF frequency, so the servo is absent from the RF analyses. Its DC error is 8 uA at 5.8 mA.

Three netlist styles are written from the same design. `ideal` is the table above. `loaded` adds, at both ends of RFB, RD2, RDEC, RG1 and RG2, the substrate capacitance of the rppd segments that the resistor will be made of (0.225 fF an end for each segment, from the kit's rppd subcircuit), except on the supply and on the servo's node. `kit` writes every resistor as rppd segments (w = 1 um, l = 2 um, strings of equal length in parallel, the fewest segments within 5% of the value) and every capacitor as equal cap_cmim plates of at most 50 um a side.

## What is held

Each candidate runs study/gain/rf.sp once at each locked corner. The deck holds four copies of the LNA, each with its own supply and feed: two between ideal 50 ohm ports for the S-parameters and two between a 290 K source and a noiseless load for the noise, one of each through each feed. It reads every figure exactly as benches/sp.sp and benches/noise.sp do, which tests/gain_study.test holds to 0.001 dB on one design. study/gain/headroom.sp then runs the operating point at the points of the bias table.

| row | limit | where |
| --- | --- | --- |
| lowest S21, 3.1 GHz to 10.6 GHz | objective (the specification's limit is 10 dB) | four corners, both feeds |
| highest S11 | -10 dB (the specification's) | four corners, both feeds |
| highest S22 | -8 dB (the specification's) | four corners, both feeds |
| highest NF, source at 290 K | 5 dB (the specification's) | four corners, both feeds |
| least K, 0.1 GHz to 30 GHz | above 1 (the specification's) | four corners, both feeds |
| highest \|Delta\|, 0.1 GHz to 30 GHz | below 1 (the specification's) | four corners, both feeds |
| VDS1 - vdss1 | at least 100 mV (our target) | the four ss points at 1.14 V during the search, all 19 points of the bias table for each result |
| Pdc of the worst mismatch sample at every 1.26 V point | 9.7 mW (our target, below the specification's 10 mW) | through the design current, from the bias table |

The limits are read from spec/uwb_lna.tcl. The score of a candidate is its lowest S21 over the eight cases, less 4 dB for each dB (or tenth of K, or 10 mV of headroom) by which it misses another row, so the search can walk back from a design that misses. The Pdc rule bounds the design current itself: at 5.79 mA the worst sample at ss, bcs, 85 C, 1.26 V draws 9.69 mW (biastable::pdc_mw, data/bias_table.tcl's limit_ma of 5.7956 mA).

## What was run

`study/gain/run.sh` (make gain-study) ran on 2026-12-25 in six stages before its summary, each search on one ngspice thread in its own run folder, with fixed seeds and a limit by count of evaluations. One evaluation is four runs of rf.sp and a headroom run at each point not run before for the same stack.

| stage | what | evaluations |
| --- | --- | --- |
| attempts | an evolution strategy (1 + 6, step adapted by success) from two fixed starts of each attempt, seeds 11, 12, 21, 22, 31 and 32 | 600 each |
| refine | a pattern search from each of those results, each key up and down by exp(0.1), the step halved when no move scores higher | 400 each |
| loaded | the pattern search again from each refined result with the loaded netlist, step 0.05 | 200 each |
| kit | each loaded result rerun once with kit rppd and cap_cmim | 1 each |
| currents | the pattern search from the best loaded result at 5.5, 6.0, 6.5, 7.0 and 7.5 mA, loaded netlist | 300 each |
| steps | the best design at its binding corner with one corner factor moved at a time | 14 runs of rf.sp |

The committed results are those of one whole run of run.sh on the final scripts, on six workers pinned to six cores, in 75 min. An earlier run, made while the scripts grew and before rf.sp and headroom.sp carried `.option rshunt=1e15`, gave other results for three of the four searches whose M2 carries the isolbox: some of their candidates failed their runs there and not here, so those searches took other paths. Its attempt 1 results and attempt 3's note_6ma results were equal to the digit.

The two starts are a 6.0 mA design of an earlier probe at ss_hot with each spiral the family's nearest in L (note_6ma) and a start with a wider M1, a narrower M2 and a 2.6 nH LD1 (wide_m1). The search varies the finger counts of M1 and M2, the six spirals, RFB, RD2, CIN, CFB, C2, CO, COUT, CDEC and RDEC, and RLG2 where the attempt has it. The topology (the body of M2, the return of RFB, RLG2) and the design current are fixed within a search.

## Best design

The best design is attempt 3's refined result from the wide_m1 start (results/a3_wide_loaded.tcl): M2 in its isolated p-well, RFB returned at RFIN, and an rppd across LG2. The spirals are given as L with leads, and R at typ.

| element | value | element | value |
| --- | --- | --- | --- |
| design current | 5.79 mA at tt | RFB | 244 ohm (2 x 5 segments) |
| M1 | 83 fingers, 166 um | RD2 | 22.0 ohm |
| M2 | 77 fingers, 154 um, body at source | RLG2 | 198.8 ohm |
| LG1 | t2_d90_w10, 0.794 nH, 1.15 ohm | CIN | 6.45 pF |
| LS1 | t1_d50_w10, 0.124 nH, 0.34 ohm | CFB | 3.76 pF |
| LD1 | t5_d70_w3, 3.714 nH, 8.29 ohm, 13.98 GHz | C2 | 20.0 pF |
| LG2 | t1_d90_w6, 0.251 nH, 0.83 ohm | CO | 4.47 pF |
| LD2 | t4_d50_w6, 1.695 nH, 2.92 ohm | COUT | 1.63 pF |
| LOUT | t2_d70_w8, 0.612 nH, 1.17 ohm | CDEC, RDEC | 11.05 pF, 2.42 ohm |

Its figures with the loaded netlist, from the result file:

| corner, feed | S21 min (dB) | S11 max (dB) | S22 max (dB) | NF max (dB) | K min | \|Delta\| max |
| --- | ---: | ---: | ---: | ---: | ---: | ---: |
| tt, 0 nH | 11.93 | -10.30 | -9.95 | 3.64 | 1.314 | 0.588 |
| tt, 1 nH | 11.86 | -10.38 | -11.37 | 3.66 | 1.332 | 0.588 |
| ss_hot, 0 nH | 10.66 | -10.12 | -11.48 | 4.32 | 1.488 | 0.597 |
| ss_hot, 1 nH | 10.58 | -10.18 | -12.84 | 4.34 | 1.510 | 0.597 |
| ff_cold, 0 nH | 12.86 | -10.04 | -8.08 | 2.97 | 1.147 | 0.577 |
| ff_cold, 1 nH | 12.18 | -10.12 | -9.46 | 2.99 | 1.198 | 0.577 |
| ff_hot, 0 nH | 11.31 | -10.05 | -9.41 | 4.44 | 1.365 | 0.576 |
| ff_hot, 1 nH | 10.61 | -10.12 | -10.92 | 4.47 | 1.383 | 0.576 |

M1's least VDS1 margin is 111.3 mV at ss, bcs, -40 C, 1.14 V, and 124.7 mV at ss_cold (ss, wcs, -40 C, 1.14 V). Every 1.14 V ss point lies between those and 143 mV, and the rest above 233 mV. The lowest S21 falls at the band's upper edge: at ss_hot through the direct feed the point deck of the small-signal check reads 11.73 dB at 3.1 GHz, 13.54 dB at 6.85 GHz and 10.73 dB at 10.6 GHz.

The design is a search's optimum, so it sits on its limits. S11 is within 0.05 dB of -10 dB at ff_cold and ff_hot and within 0.4 dB at every corner, and S22 is within 0.08 dB of -8 dB at ff_cold through the direct feed. NF keeps 0.53 dB, K 0.15 and the headroom 11 mV, and S21 0.58 dB with the loaded netlist and 0.37 dB with kit devices. Extraction, mismatch and the unmodelled losses below will take more than that from some row.

ff_hot through the 1 nH feed is only 0.03 dB above ss_hot. The 1 nH feed costs this design 0.7 dB at ff_cold and ff_hot and 0.08 dB at ss_hot. Its array is 11 pF with 2.4 ohm, at the bottom of CDEC's range, and resonates with the feed near 1.5 GHz. C2 of 20 pF is at the top of its range, so it only blocks DC. LD1 is the largest family spiral that passes the self-resonance rule, 3.71 nH with 8.3 ohm in 3 um of TopMetal2, which the isolated p-well pays for in headroom. Earlier searches with another spiral model put LD1 near 2.2 nH to 2.3 nH with w of 3 um to 4 um.

## Attempts

| attempt | lever | best lowest S21 | what binds |
| --- | --- | --- | --- |
| 1 | M2 with its body at VSS | 9.43 dB (wide_m1) and 9.34 dB (note_6ma) | the headroom at ss, bcs, -40 C, 1.14 V (102.6 mV and 100.9 mV), S11 and S22 at ff_cold |
| 2 | M2 in an isolated p-well, body at its source | 10.40 dB (note_6ma) and 9.24 dB (wide_m1) | S11, S22 and K at ff_cold |
| 3 | as 2, with an rppd across LG2 for series peaking at the interstage | 10.58 dB (wide_m1) and 9.72 dB (note_6ma) | S11 and S22 at ff_cold, S11 at ff_hot |

Each row is the better of two starts after all three phases, and study/gain/summary.txt lists every phase with what it left tight. In every attempt the lowest S21 of the final phase falls at ss_hot through the 1 nH feed.

Attempt 1 ends on the headroom. With M2's body at VSS, VGS2 carries M2's body effect, so the source of M2, and with it VDS1, sits lower. Both of its designs use 5-turn LD1 near the self-resonance rule (3.15 nH with 5.8 ohm, and 3.71 nH with 8.3 ohm), hold M2 at 186 um to 190 um, and sit within 3 mV of the headroom target.

Attempt 2 takes about 60 mV of VGS2 back (study/headroom), which the search spends on LD1's resistance and a smaller M2 (178 um). It gains 0.97 dB over attempt 1 and keeps 120 mV of headroom, so the matches bind it, not the headroom. The two starts end 1.16 dB apart, so the search is not global.

Attempt 3 adds 0.18 dB over attempt 2 from the same lever set, with RLG2 at 199 ohm across a 0.25 nH LG2, a smaller M2 (154 um) and a larger M1 (166 um). Its other start kept RLG2 at 71 ohm and ended at 9.72 dB, and the 0.86 dB between the two starts is larger than the lever's gain, so the study does not show that RLG2 itself is worth the 0.18 dB.

The return of RFB at RFIN was kept in every attempt. Earlier searches found it best, and the other returns were not searched.

## Binding corner

ss_hot through the 1 nH feed binds every final design of the study, and on the best design ff_hot through 1 nH lies only 0.03 dB above it. study/gain/steps.tcl moved one corner factor of ss_hot at a time to its tt value on the best design (results/steps.txt, feed 1 nH). The stack current stays at ss_hot's 5.655 mA until its own step sets tt's 5.79 mA.

| factor moved to tt | alone (dB) | after the ones above (dB) |
| --- | ---: | ---: |
| MOS corner ss to tt | -0.12 | -0.12 |
| rppd and TopMetal2 corner wcs to typ | +0.33 | +0.21 |
| cap_cmim corner wcs to typ | -0.02 | +0.19 |
| temperature 85 C to 27 C | +0.92 | +1.07 |
| supply 1.14 V to 1.20 V | +0.08 | +1.12 |
| stack current 5.655 mA to 5.79 mA | +0.14 | +1.28 |

Temperature alone is worth 0.9 dB, through the mobility of M1 and M2 at a fixed current. The res corner is next, 0.33 dB, because it raises the spirals' TopMetal2 sheet from 11 to 15 mohm/sq together with the rppd sheet, and LD1 (8.3 ohm at typ, 11.7 ohm at wcs) sets the interstage node's Q at 10.6 GHz. At a fixed current the slow MOS corner gains 0.12 dB over tt, so ss_hot binds through its temperature, its passives and the 2.3% less current that the bias table gives it. ff_hot shares the temperature but has the bcs passives, with LD1 at 5.3 ohm, and 1.0% more current. Through the direct feed that puts it 0.65 dB above ss_hot, and through 1 nH the feed's loss at the fast corners brings it within 0.03 dB. The designs behind DR19 found ff_hot lowest with feedback and load resistors that the low rppd corner weakened. In these designs RFB and RD2 follow rppd too, but the spirals' loss at wcs weighs more.

## Design current

The best design was searched again with the pattern search at five design currents, 300 evaluations each, with the loaded netlist (results/current_*.tcl). For each current the three bounds are read from the bias table: Pdc of the worst mismatch sample at ff_hot and ff_cold, Pdc of the worst sample at the other 1.26 V points, and M1's headroom at the slow cold points, each against our targets of 9.7 mW and 100 mV.

| design current | lowest S21 | misses | Pdc at ff_hot, ff_cold | Pdc at the 1.26 V crossings | headroom at the slow cold points |
| --- | ---: | --- | --- | --- | --- |
| 5.5 mA | 10.29 dB | none | 7.49 mW, passes | 9.21 mW, passes | 123.7 mV, passes |
| 5.79 mA (best design) | 10.58 dB | none | 7.89 mW, passes | 9.69 mW, passes | 111.3 mV, passes |
| 6.0 mA | 10.82 dB | none | 8.17 mW, passes | 10.04 mW, breaks | 102.6 mV, passes |
| 6.5 mA | 10.83 dB | headroom 89.8 mV | 8.85 mW, passes | 10.87 mW, breaks | 89.8 mV, breaks |
| 7.0 mA | 10.89 dB | headroom 77.9 mV, S11 -9.97 dB at ss_hot | 9.52 mW, passes | 11.70 mW, breaks | 77.9 mV, breaks |
| 7.5 mA | 10.46 dB | headroom 80.0 mV, S11 -8.64 dB at ff_cold | 10.20 mW, breaks | 12.53 mW, breaks | 80.0 mV, breaks |

Every Pdc bound falls at ss, bcs, 85 C, 1.26 V among the crossings, so the crossing's power binds first, between 5.79 mA and 6.0 mA. The locked corners alone would allow up to about 7.2 mA (DR21). Above 6.0 mA the design of the isolated p-well runs out of headroom at ss, bcs, -40 C, 1.14 V, and its searches from 5.79 mA ended short of the headroom target within 300 evaluations. That is the headroom bound of DR22 for this design's 8.3 ohm LD1. A design with less resistance in LD1 can carry more current, at the cost of S21 at the same current. From 5.5 mA to 6.0 mA the lowest S21 rises by about 1.1 dB a milliampere. The searches from 6.5 mA up, which still miss, gain little more, so the table does not show what a design held at every row would reach there.

## Kit rppd and cap_cmim

Each loaded result was run again with every resistor as rppd segments and every capacitor as cap_cmim plates (results/*_kit.tcl). The lowest S21 moves by 0.02 dB to 0.04 dB on five of the six designs. On the best design it falls by 0.21 dB to 10.37 dB, at ff_hot through the 1 nH feed, with every row met and the headroom at 111.1 mV. That is the case in which the design leans most on its decoupling array, whose 2.4 ohm becomes 230 segments in parallel. The cause of the drop was not separated further.

| attempt, start | loaded (dB) | kit (dB) | kit misses |
| --- | ---: | ---: | --- |
| 1, note_6ma | 9.34 | 9.31 | none |
| 1, wide_m1 | 9.43 | 9.40 | none |
| 2, note_6ma | 10.40 | 10.37 | K 0.999 at ff_cold |
| 2, wide_m1 | 9.24 | 9.21 | S11 -9.97 dB at ff_cold |
| 3, note_6ma | 9.72 | 9.68 | none |
| 3, wide_m1 | 10.58 | 10.37 (ff_hot, 1 nH) | none |

The loaded netlist came out of a kit rerun in the earlier run, in which each resistor was the fewest segments within 2% of its value. RFB became 60 segments. On that run's best ideal design S11 at tt moved from -10.28 dB to -9.85 dB and missed at every corner, K at ff_cold fell to 0.995, and the lowest S21 fell by 0.14 dB. In probes outside the scripts, rppd segments with ideal capacitors gave -9.83 dB at tt, the ideal netlist with two 13.5 fF capacitors at the ends of RFB gave -9.90 dB, and cap_cmim plates with ideal resistors moved S11 and S21 by 0.02 dB, so the cause was the segments' substrate capacitance on RFB. Resistors are now the fewest segments within 5%, the loaded netlist carries that capacitance, and the third phase searches with it. Two designs still miss by a hair with kit devices. The kit's rppd also differs from the loaded model in its value at the corners (its head resistance does not follow the res corner) and in how its capacitance is spread along a string, and which of these moves them was not separated.

## Small-signal equivalent

study/gain/smallsignal.tcl builds the network by hand from the design and its operating point and solves it with lib/nodal.tcl, a complex nodal analysis, beside an ngspice run of the same netlist at 3.1, 6.85 and 10.6 GHz (feed 0 nH). Each transistor is gm, gds, Cgs, Cgd and Cdb at the VGS, VDS and VSB that ngspice found, each spiral its family L and corner R in series with half its oxide C at each end, and every other element its corner value. The devices come either from the corner's device table (data/sg13_lv_nmos.tcl) or from an AC probe of the netlist's own instance (m=N of ng=1) at 1 GHz by the table's recipe.

With the probed devices the equivalent follows ngspice closely. With the device table it reads S21 about 3 dB high above mid-band.

| best design, tt | 3.1 GHz | 6.85 GHz | 10.6 GHz |
| --- | --- | --- | --- |
| S21, ngspice | 12.75 dB | 15.08 dB | 11.99 dB |
| S21, probed devices | 12.63 dB | 15.03 dB | 11.97 dB |
| S21, device table | 12.34 dB | 17.89 dB | 15.19 dB |
| S11, ngspice / probed / table | -10.92 / -10.74 / -10.56 dB | -16.55 / -18.63 / -11.83 dB | -10.53 / -10.43 / -20.81 dB |
| S22, ngspice / probed / table | -15.54 / -15.33 / -13.34 dB | -11.72 / -11.22 / -9.08 dB | -13.05 / -12.07 / -13.46 dB |

At ss_hot the probed equivalent is within 0.08 dB on S21, within 0.3 dB on S11 at the band edges (2.1 dB at 6.85 GHz, where S11 is near -18 dB) and within 1.04 dB on S22 at the three frequencies. The network model, with the spirals' pi, the passives at their corner values and the port and feed handling of lib/nodal.tcl, is therefore right, and the remaining part of S11 and S22 is the transistor's own detail that five figures leave out: the body transconductance of M1 (6.0 mS, 12.5% of gm in the note_6ma start at tt), whose source rides on LS1, its source-to-bulk capacitance, and the gate-to-bulk capacitance that the recipe books to Cgs.

The table parts from ngspice because of the finger form, not the network. The device tables sweep 20 fingers as one instance with ng=20, while the LNA, like cells/m1_array.spice, writes its fingers as m=N of ng=1. At VGS 0.667 V and VDS 0.522 V (M1 of the note_6ma start at tt), PSP gives the m=N form 29% more Cgg (260 fF against 201 fF for 156 um), 44% more Cgd (96.9 fF against 67.4 fF) and 55% more Cdd, with the same gm within 0.1%. Giving the ng=1 instances the source and drain areas of shared diffusion moves only Cdd. The sizer's network model will be right only with device capacitances of the netlist's own finger form, and tests/gain_study.test keeps the table-based equivalent as a listed miss (gain_study-smallsignal-table) until then.

## Not modelled

- Substrate loss under the spirals, the capacitance between their turns, the mutual coupling between spirals, and skin and proximity effect. The spiral model is the project's lumped pi with DC resistance.
- Layout: the wiring between the cells, its inductance and capacitance, the ground return of LS1 (DR17), and the bias block's own network. RG1 ends on an ideal AC ground.
- The bias block itself. The servo is ideal and its table (data/bias_table.tcl) was run on cells/stack_dc.spice, whose stack (M1 160 um, M2 240 um with its body at VSS, LD1 spiral_3_100, LS1 spiral_1_100, LD2 spiral_2_120, RD2 27 segments) differs from this design's. The table must be run again on this stack before its ratios and its 5.7956 mA limit hold for it.
- Mismatch. The S21 and NF rows over 20 samples were not run.
- The spirals of the best design are family entries, not catalogue leaves. LD1's 3 um of TopMetal2 carries the stack's 5.8 mA, 1.9 mA/um, within the 2 mA/um that the project takes for Metal2 straps, and TopMetal2 is far thicker. The kit's current-density rules were not read.

## Files

| file | contents |
| --- | --- |
| design.tcl | the design and family readers and the netlist writer in its three styles |
| objective.tcl | the figure reader, the limits from the specification and the score |
| evaluate.tcl | the job pool, the evaluation of candidates, mutation and pattern moves, and the result writer |
| study.tcl | the preamble and option checks that every script shares |
| search.tcl | the evolution strategy and the pattern search |
| rerun.tcl, steps.tcl, smallsignal.tcl | a result rerun in another style, the one-factor steps, the small-signal equivalent |
| spirals.tcl, spiral_family.tcl | the family's generator and the family it wrote |
| rf.sp, headroom.sp | the study's decks |
| starts/ | the six starting designs |
| results/ | every result, written by the scripts, and steps.txt |
| summarize.tcl, summary.txt | the tables of this note and the summary they came from |
