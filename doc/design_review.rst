Design review
=============

The first design review of the plan came before any design work, a second reading of it raised five more cases, and a second round of review followed the change of the bias and headroom plan. This table keeps every finding with the test or run that must cover it and the state that the project has reached. A finding is open until that test or run exists and passes.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 20 10

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - state
   * - DR1
     - PSP's operating-point cgg leaves out the overlap capacitance (14.8 fF against 49.2 fF from an AC run for W = 40 um), so a match sized on it misses S11.
     - blocker
     - Every capacitance in the device tables comes from AC gate and drain currents.
     - a test that holds one table point to a separate AC deck within 5%
     - closed for the tables. scripts/device_table.tcl takes Cgs, Cgd and Cdb from the AC gate and drain currents at 1 GHz. At tt and VGS = VDS = 0.6 V the table gives Cgs of 32.36 fF and gm of 8.51 mS for 40 um, and the separate deck tests/cases/device/ac_point.sp (gate and drain driven together at 2.4 GHz, gm from two operating points 10 mV apart) gives 32.38 fF and 8.52 mS. The operating-point cgg of the same run is 14.8 fF, 54% below that Cgs. tests/device_table.test holds both to 5% and shows that cgg would fail. The same test holds gds, Cgd and Cdb of that point, and ID, gm, gds and Cgs of a PMOS point at VSB = 0.5 V, to separate decks within 5%.
   * - DR2
     - The first-cut input network gives S11 of -5.7 dB at 3.1 GHz and -1.0 dB at 10.6 GHz, with every closed-form condition met, because the Miller admittance of Cgd and the return point of RFB were left out.
     - blocker
     - The sizer evaluates Zin(f) of the whole input network, with the Miller term and every spiral's pi model, on the frequency grid and refines there.
     - the sizer's predicted S11 against one schematic simulation at tt
     - open, the sizer is not built
   * - DR3
     - The kit's deck gives inductor2 a substrate terminal and connects inductor ports on TopMetal2 only, so a two-terminal model with TopMetal1 stubs mismatches every spiral.
     - blocker
     - ``inductor2 LA LB SUB`` with SUB on VSS, and both terminals leave the IND area on TopMetal2.
     - signoff lvs on one spiral leaf as its own cell
     - closed for the leaves. Seven spiral leaves with TopMetal2 terminals, PWell.block and a ptap tie pass drc, lvs and pex as their own cells in the timed CI run at 5772e2b below, and the kit's deck extracts each one's drawn w, s, d and nr_r. The LNA is not tiled yet.
   * - DR4
     - With the source resistor and the 4kTRs reference both at the bench temperature, a true NF of 5.65 dB at ss_hot prints as 5.00 dB.
     - major
     - The source resistor is held at 290 K and NF is referred to 4k(290 K)Rs.
     - the 6 dB pad case at 85 C, which must give 6.73 dB
     - closed for the bench. benches/noise.sp sets the source resistor's dtemp from the bench temperature so that it sits at 290 K, and refers NF to 4k(290 K)Rs. On the pad it gives 6.13313 dB at tt, 6.72559 dB at ff_hot and 5.32996 dB at ff_cold against 6.1331 dB, 6.7256 dB and 5.3300 dB by hand (RF benches on known networks, below). With the source left at the bench temperature (tests/faults/noise_source_at_bench.patch) the pad at 85 C reads 6.93727 dB, tests/noise_bench.test holds that, and the fault entry noise_source_at_bench requires ``make calibrate`` to fail on it. At 27 C the same fault moves the pad by only 0.04 dB, inside the 0.05 dB tolerance, as the finding says. The LNA's figure waits for the LNA.
   * - DR5
     - signoff fails a figure that meets a lone max only by being negative, so S11 and S22 fail on a good LNA.
     - blocker
     - The sp bench lists s11_max_db, s22_max_db and s12_max_db in as_printed.
     - the first signoff run with the sp bench
     - the fix is in place and stays open for the LNA. signoff/lna.toml lists s11_max_db, s22_max_db and s12_max_db in the sp bench's as_printed. A probe in a scratch copy of the project, with the 6 dB pad as a stand-in schematic of lna, ran ``signoff run signoff/lna.toml --only spec``, and signoff passed s11_max/schematic and s22_max/schematic at -315.57 dB at all eight points of four corners and two feeds. That copy is not committed.
   * - DR6
     - The kit's deck finds an inductor wherever one merged TopMetal2 and TopMetal1 piece touches LA and LB, so an open inner crossunder passes lvs, and a pex that takes sizes from sizes.tcl passes it on.
     - blocker
     - pex.tcl traces each spiral from LA to LB, writes no device where the path breaks and takes sizes from the leaf's catalogue entry. The own continuity check stands in where the deck misses, with a 'tool:' row.
     - the spiral_underpass and spiral_via fault entries for lvs, pex and the continuity check
     - confirmed and covered by the own check. On spiral_3_100 the kit's deck still extracts the inductor with the inner crossunder gone and with only its cuts gone (the faults group of the timed CI run at 5772e2b). ``make check`` catches both, and the own extraction writes no inductor, which signoff reports as an error that its faults check does not count. The three uncaught entries stand in signoff/pending with 'tool:' rows. pex.tcl for the LNA is not written yet.
   * - DR7
     - With M1 halved the sizer exited non-zero, make stopped before tiling, and the fault was judged on a stale layout.
     - major
     - Exit 3 means written with a predicted miss, and the Makefile accepts it. Two entries each for m1_fingers_halved and rfb_shorted.
     - the m1_fingers_halved entries for S11 and S21
     - open, the sizer is not built
   * - DR8
     - ngspice's MIN and MAX between two frequencies use only the sweep points inside, so a dec 20 sweep read 3.29 GHz to 10.52 GHz as the band.
     - major
     - In-band sweeps are linear, with points exactly on 3.1 GHz and 10.6 GHz.
     - a matched line with a 1 pF shunt, which must give S11 of -7.17 dB at 3.1 GHz and -1.34 dB at 10.6 GHz
     - closed for the benches. sp and noise sweep 3.1 GHz to 10.6 GHz linearly in 50 MHz steps, with the first and last points on the edges. The 1 pF shunt gives s11_max_db of -1.33763 dB against -1.34 dB worked at 10.6 GHz (-7.17 dB at 3.1 GHz), and the 1 nH shunt puts the worst S11 at 3.1 GHz (-2.06021 dB), so a window that misses either edge fails tests/sp_bench.test. K has the same hazard at 30 GHz, because ngspice's log sweep from 0.1 GHz at 100 points a decade stops at 29.5 GHz. The bench adds 30 GHz as a sweep of its own, and active_k_edge, whose K falls all the way to 30 GHz, reads 0.836903 there.
   * - DR9
     - Tables at tt alone hide the headroom problem at ss_hot, where the gate of M2 needs about 1.1 V from a 1.14 V supply.
     - major
     - Tables for every corner at VDS of 0.4 V and 0.6 V and VSB of 0 V and 0.5 V. A missing corner stops the sizer. M2's gate follows a replica, with an isolated p-well as the fallback.
     - the sizer's headroom check at ss_hot, and a test that a missing corner fails
     - the tables half is covered. data/sg13_lv_nmos.tcl and data/sg13_lv_pmos.tcl hold every locked corner and both crossings at VDS of 0.3 V, 0.4 V and 0.6 V and VSB of 0 V, 0.5 V and 0.75 V, and the reader stops with the corner's name when one is missing (tests/device_reader.test). At 25 uA/um a VSB of 0.5 V adds 51 mV to 55 mV to VGS (Device tables at the corners, below). The sizer's headroom check is not built, and case S1 below shows that the budget itself does not close.
   * - DR10
     - A resistor-fed mirror gives 3.79 mA at ss_hot, and the best of about 100,000 value sets then reached 10.3 dB of S21.
     - blocker
     - A constant-gm reference with a start-up branch holds the stack near 6 mA at ss_hot within a spread of about 1.25 to 1, and widths are chosen at ss_hot.
     - spec:s21_min at ss_hot after extraction, and the start-up bench
     - open. The bias block of study/bias_block holds the stack between 5.50 mA and 5.73 mA at the four locked corners, but its spread over the crossings is 1.648 against 1.25 (DR15 below), and spec:s21_min needs the LNA. The gain study (Gain study, below) is the covering run at transistor level: at the 5.79 mA that the crossing's power allows, its best design holds 10.58 dB over the four corners and both feeds, lowest at ss_hot with 5.66 mA, with every other row held, and 10.37 dB with kit rppd and cap_cmim. The small-signal search of this case gave 11.0 dB at 5 mA and 13.0 dB at 6 mA held at ss_hot alone, about 2 dB above the transistor-level figure at the same current, with no feed, no headroom check and no other corner.
   * - DR11
     - Below the zero-temperature point, current rises with temperature, so ff at 85 C and 1.26 V gave 9.55 mW with the mirror.
     - major
     - The corner ff_hot is in the lock.
     - spec:pdc at ff_hot
     - open. At a fixed VGS of 0.6 V the tables give 10.63 mA for 240 um at ff_hot against 3.79 mA at ss_hot (Device tables at the corners, below), so the current must be set by the bias block and not by a gate voltage. The op bench is built and checked against a hand calculation (tests/bench.test), and spec:pdc waits for the LNA.
   * - DR12
     - The plan's own spiral model gives LD1 519 fF of oxide capacitance, so it self-resonates at 2.5 GHz, below the band.
     - major
     - Every resonance uses the catalogue's C, and a spiral that self-resonates below 1.3 times its highest working frequency is rejected.
     - the spiral model test against Magic's extraction of the same leaf, and the sizer's prediction against simulation
     - the model half is covered. Counting edge capacitance on every edge gave up to twice Magic's value, so the model takes turns and gaps as one plate, and since SM1 each crossunder's TopMetal1 as well. With its leads it lies within 1.7% of Magic on spiral_3_100 and within 5% on every leaf that crosses, which tests/spiral_layout.test holds, and 6% and 12% above Magic on the two single turns (Spiral leaves, Capacitance). The sizer is not built.
   * - DR13
     - One fault entry per failing row makes eleven entries, and at 6 to 8 minutes each the total came near the 60 minute CI budget.
     - major
     - Each entry's build remakes only what its patch touches, and a whole run is timed on two cores before each layout change lands.
     - the timed CI run recorded here
     - in force. The runs of .ci/run are recorded below. The spiral entries rebuild only the patched leaf's GDS, marks and extraction, which takes seconds. The RF benches are benchmarked below (Bench runs of a whole sign-off).

Device tables at the corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

These figures are printed by ``tclsh scripts/device_figures.tcl`` from the committed data/sg13_lv_nmos.tcl, which ``make device-tables`` wrote from 20 fingers of 2 um at L = 0.13 um. ID is that of 240 um at VGS = VDS = 0.6 V and VSB = 0. The VGS columns are the gate voltage that carries 25 uA/um (6 mA through 240 um) at VDS = 0.6 V. tests/device_table.test holds the ss_hot and ff_hot currents to a 120-finger device within 2%, and the ss_hot VGS columns to a sweep in 1 mV steps within 3 mV.

.. list-table::
   :header-rows: 1

   * - corner
     - ID, 240 um at 0.6 V
     - VGS at VSB = 0
     - VGS at VSB = 0.5 V
     - body effect
   * - tt
     - 5.07 mA
     - 0.617 V
     - 0.671 V
     - 54 mV
   * - ss_hot
     - 3.79 mA
     - 0.648 V
     - 0.701 V
     - 53 mV
   * - ff_cold
     - 6.42 mA
     - 0.593 V
     - 0.647 V
     - 54 mV
   * - ff_hot
     - 10.63 mA
     - 0.529 V
     - 0.584 V
     - 55 mV
   * - ss_cold (crossing)
     - 1.62 mA
     - 0.703 V
     - 0.754 V
     - 51 mV

The crossing ff_hot_1v14 shares the ff_hot sweep, because VDD does not enter a device table. The fixed-VGS currents agree with the figures of the functionsizer architecture (Circuit, Device data) to the digits given there. The body effect at 25 uA/um lies at the low end of the 50 mV to 90 mV of DR9, and the sizer must take VGS2 at the true VSB of M2, which is its source voltage VDD - VGS2 (0.64 V at ff_hot in DR14). The tables therefore reach VSB = 0.75 V, and VDS = 0.3 V for the 0.30 V that VDS1 falls to in the cold ss crossings of study/bias_block.

RF benches on known networks
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The sp, noise and iip3 decks were run by ``make test`` at 6b5d49d on the networks of tests/cases/benches, each at tt unless a corner is named. The hand column is worked in the tests from each network's own element values (tests/rf.tcl). S-parameters and NF are held to 0.05 dB, K and |Delta| to 0.5% and IIP3 to 0.5 dB.

.. list-table::
   :header-rows: 1

   * - network
     - figure
     - bench
     - hand
   * - pad_6db
     - s21_min_db, k_min, delta_max
     - -6.0206 dB, 2.125, 0.25
     - -6.0206 dB, 2.125, 0.25
   * - pad_6db
     - nf_max_db at tt, ff_hot, ff_cold
     - 6.13313, 6.72559, 5.32996 dB
     - 6.1331, 6.7256, 5.3300 dB
   * - series_50
     - s21_min_db, s11_max_db, nf_max_db
     - -3.52183, -9.54243, 3.08564 dB
     - -3.5218, -9.5424, 3.0856 dB
   * - shunt_1pf
     - s11_max_db (at 10.6 GHz)
     - -1.33763 dB
     - -1.3376 dB
   * - shunt_1nh
     - s11_max_db (at 3.1 GHz)
     - -2.06021 dB
     - -2.0602 dB
   * - series_2nh, series_1pf
     - s21_min_db (at 10.6 GHz, at 3.1 GHz)
     - -4.43156, -1.01604 dB
     - -4.4316, -1.0160 dB
   * - shunt_rc, shunt_rl
     - nf_max_db (at 10.6 GHz, at 3.1 GHz)
     - 2.89898, 2.7844 dB
     - 2.8990, 2.7844 dB
   * - active_k, active_k_edge, active_k_low
     - k_min (near 6.5 GHz, at 30 GHz, at 0.1 GHz)
     - 0.661448, 0.836903, 1.33021
     - 0.6614, 0.8369, 1.3302
   * - cubic
     - iip3_dbm
     - -10.0131 dBm
     - -10.0000 dBm
   * - cubic_notch_low, cubic_notch_high
     - iip3_dbm (the upper product, the lower product)
     - -11.0538, -11.1114 dBm
     - -11.0441, -11.0937 dBm

The IIP3 readings lie 0.01 dB to 0.02 dB below the hand values because the cubic's 9/4 a3 A^3 term compresses the fundamental a little at -40 dBm, and iip3_shift_db is 0.119 dB, the same term at -30 dBm. On the 6 dB pad, which has no third-order term, the bench reads 91.8 dBm with a shift of 10.8 dB, which is the floor of the simulation and not an intercept. A probe with a one-transistor common-source stage at 7 GHz (not committed) read 4.10 dBm with reltol 1e-3 and 4.13 dBm with 1e-5, and a shift of 0.03 dB to 0.05 dB. At -60 dBm and -50 dBm the same stage read 3.92 dBm with a shift of 0.15 dB, so the deck's powers sit above that floor and in the weak-signal region.

Three behaviours of ngspice 45 shaped the decks. A resistor given ``temp=`` is noisy about 27 K above that temperature in .noise (the pad read 6.81 dB at 85 C with temp=16.85), so the source takes dtemp instead. In a B source ``x^3`` is 0 for a negative x, so the cubic networks multiply. ``sp lin 2`` gives one point, so 30 GHz is swept as ``sp lin 1 30e9 30e9``.

Bench runs of a whole sign-off
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

This is a benchmark, not a timed test. One run of each deck on the 6 dB pad at tt through ``tclsh scripts/bench.tcl`` with one thread took 0.25 s to 0.31 s for sp, 0.28 s to 0.34 s for noise and 0.51 s to 0.61 s for iip3 (three runs each on this machine, most of it ngspice's start and the kit's models). The stand-in probe of DR5 counted the runs of a whole ``signoff run`` from its run folders.

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - from
   * - sp
     - 32
     - 4 corners at 2 feeds for the binding rows, 4 corners for the stretch rows with no feed given, 20 mismatch samples at tt
   * - noise
     - 32
     - the same
   * - iip3
     - 4
     - 4 corners
   * - op
     - 44
     - 4 corners, and 20 mismatch samples at each of ff_hot and ff_cold
   * - startup
     - 8
     - 4 corners at 2 ramps

That is 120 runs. On the pad the RF benches' 68 runs take about 20 s of one core, and signoff spread them over both cores. On the LNA each run will take longer, and the whole run must be timed again once the LNA exists.

Timed CI runs
~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - change
     - run
     - wall time on two cores
   * - m1_array_small and m1_array through signoff
     - ``taskset -c 0,1 bash .ci/run`` on a clean clone of main, HOME an empty folder
     - 26 s (make, make test with 39 tests, and signoff run with one fault entry)
   * - bias block, op and start-up benches, study/bias_block and its fresh-run test
     - ``taskset -c 0,1 bash .ci/run`` on a clean clone of main, HOME an empty folder
     - 6 min 12 s (make, make test with 220 tests and four listed misses, and signoff run with one fault entry). Most of it is the start-up runs and the study's fresh run.
   * - seven spiral leaves through drc, lvs and pex, their model, marks, own extraction and continuity check, and five spiral fault entries
     - ``taskset -c 0,1 bash .ci/run`` on a clean clone of main at 5772e2b, HOME an empty folder
     - 6 min 44 s (make, make test with 319 tests and four listed misses, and signoff run with six fault entries, of which the faults group took 37 s)
   * - corner device tables, their reader, the specification reader, verify-doc and the cgs_factor fault entry
     - ``taskset -c 0,1 bash .ci/run`` on a clean clone of main at 3b155bc, HOME an empty folder
     - 7 min 16 s (make with the device-table sweeps, make test with 439 tests and four listed misses, and signoff run with seven fault entries, of which the faults group took 42 s)
   * - sp, noise and iip3 benches, their calibration networks and the noise_source_at_bench fault entry
     - ``taskset -c 0,1 bash .ci/run`` on a clean clone of main at a9e14b0, HOME an empty folder
     - 8 min 12 s (make, make test with 488 tests and four listed misses, and signoff run with eight fault entries, of which the faults group took 70 s). The RF benches have no LNA to run on yet, so the spec group ran none of them.
   * - spiral model from the drawn path: the partial-inductance sum, R of the whole path, longer TopVia2 landings and the crossunders in C, with the leaves regenerated
     - ``taskset -c 0,1 bash .ci/run`` on a clean clone of main at ba72a0c, HOME an empty folder
     - 9 min 20 s (make, make test with 597 tests and four listed misses, and signoff run with eight fault entries, of which the faults group took 64 s). drc, lvs and pex passed on all seven spirals, and the faults group kept its 5 of 8 with the three 'tool:' rows open.
   * - bias block second round: the stack sense, the catalogue's spirals in the bench DUT, attempts 4 to 7, the mismatch split and the design-current limit
     - ``taskset -c 0,1 bash .ci/run`` on a clean clone of main at ec27835, HOME an empty folder
     - 15 min 8 s (make, make test with 719 tests and five listed misses, and signoff run with eight fault entries, of which the faults group took 73 s). Most of the growth is the study's fresh run, which now holds 11 grids, 180 mismatch samples and four splits.
   * - gain study: its scripts and tests, lib/biastable.tcl and lib/nodal.tcl, and the committed results
     - ``taskset -c 6,7 bash .ci/run`` on a clean clone of main at 71b2100, HOME an empty folder
     - 18 min 6 s from make to the end of signoff (make, make test with 829 tests and six listed misses, and signoff run with eight fault entries, of which the faults group took 81 s). tests/gain_study.test adds about a minute of ngspice runs, the short searches among them. The study itself runs outside CI.

Second round: the bias and headroom change
------------------------------------------

The gate of M2 is now tied to VDD, and M1 is biased from a servo-held replica of the stack. These findings came with that change. The figures in the state column come from the run of study/bias_block/run.sh recorded in that study's summary.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 20 10

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - state
   * - DR14
     - A self-biased replica can't copy M2. At ff_hot MB2 runs in triode, MB1 sees 450 mV while M1 sees 586 mV, and the stack reaches 7.79 mA and 10.1 mW.
     - serious
     - A servo amplifier on the gate of MB1 holds the drain of MB2 as far below VDD as the drain of M2, with a scaled RD2 above the replica. The locked row pdc_mc holds Pdc over mismatch at ff_hot and ff_cold.
     - the bias block's table of VDS(MB1) against VDS1 at every corner and crossing, and spec:pdc_mc
     - In the first round VDS(MB1) was within 10.58 mV of VDS1 (limit 20 mV). The second round's servo senses the drain of M2 itself (DR23), so no copy is left, and its error is at most 0.154 mV. VDS1 is at least 149.66 mV above vdss1 (limit 100 mV) at all 19 points, checked by study/bias_block/summarize.tcl. spec:pdc_mc waits for the LNA.
   * - DR15
     - A weak-inversion multiplier is close to PTAT, so a stack sized at ss_hot carries 0.63 times that current in the cold and loses about 2.7 dB of S21. The spread had no temperature axis.
     - serious
     - The spread s is the highest stack current at 1.26 V over the lowest at 1.14 V, crossings included. The reference sums a PTAT and a CTAT current, and its current at -40 C stays within 5% of that at 85 C.
     - the bias block's study at every locked corner and crossing
     - The -40 C to 85 C drift of cells/bias.spice is at most 4.03%. s is 1.648 against the plan's 1.25 after seven attempts and two re-weightings, and stays a listed miss (bias-plan-spread) with that figure.
   * - DR16
     - A start-up bench that compared the final current with the sizer's one value within 10% failed a correct start at ff_cold.
     - moderate
     - startup_ratio compares the final current with the .op current of the same netlist and corner, the wanted state forced by .nodeset, within 2%.
     - the startup bench at every corner with both ramps, and a deliberate test bug that removes the start-up branch
     - startup_ratio lies between 0.999999 and 1.00015 at all 19 points with both ramps (tests/startup.test at the four locked corners). Without the branch the 100 ns ramp fails everywhere, and the 10 ms ramp leaves the second round's block off at 9 points, ff_cold among them, so startup-fault-slow-ramp passes. The row startup_ratio in signoff/lna.toml waits for the LNA.
   * - DR17
     - Extraction merges VSS into one node, so a ground path shared by the return of LS1 and of M2's signal current closes a loop that raises the gain from about 4 GHz.
     - moderate
     - LS1's ground return has its own path to the VSS pin, and pex.tcl writes each shared VSS segment as its own inductor.
     - K and delta on that extraction, and a layout fact test that LS1's return shares no segment
     - open, the LNA is not laid out

Bias block, second round
------------------------

DR19 to DR25 came from the review of the plan's bias budget. DR20 to DR25 concern the bias block, and their state comes from the run of study/bias_block/run.sh recorded in that study's summary (Bias block over corners and crossings, in its note). DR19 waits for the gain study.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 20 10

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - state
   * - DR20
     - The first bias block spread s = 1.535 with a sigma of 4.3% to 4.5%, the split of that sigma was unknown, and its reference traded the MOS corner against temperature.
     - serious
     - The sigma split by device group with a sensitivity calculation checked against Monte Carlo, a redesign toward 1.5%, and a reference whose MOS-corner terms cancel, each recorded as an attempt.
     - scripts/mismatch_split.tcl with tests/mismatch_split.test (a degenerated mirror against its hand formula, its predicted sigma against 60 samples within 0.7 to 1.4, the rppd unit against 200 samples within 15%), the study's attempts 4 to 7, tests/bias_study.test (prediction against 20 samples within 0.67 to 1.5)
     - open. The split of cells/bias.spice predicts 2.83% at tt against 3.66% from 20 samples, led by the servo amplifier (2.08%), the reference core (1.34%) and its amplifier (1.05%). The short-channel constant-gm core brings shape_high to 1.087 but costs 9.7% of sigma, or 4.4% at four times its area and 0.17 mA, and its amplifier's tail leaves saturation at ss and 1.14 V. The rppd head share is a model-only gain, and no attempt uses it. The misses bias-plan-spread and bias-plan-mismatch_* stay listed.
   * - DR21
     - The worst power case is the crossing ss, bcs, 85 C, 1.26 V, at 1.22 times the design current against 0.98 at ff_hot.
     - serious
     - The current budget covers every 1.26 V case with its worst sample, and the table's shape against ff_hot is the figure to design for.
     - summarize.tcl limit and table, with tests/bias_summary.test (cases just inside and just past 9.7 mW, grids and worst samples in both orders)
     - open. The crossing still runs 1.252 times ff_hot in cells/bias.spice. The highest design current is 5.796 mA at tt (5.853 mA at ff_hot), bound by Pdc at that crossing with its worst sample.
   * - DR22
     - The headroom at the slow cold crossings capped ff_hot near 5.7 mA with LD1 of 6 ohm and LS1 of 3 ohm.
     - serious
     - A headroom limit from the table at every case.
     - summarize.tcl limit, with cases just at and just past 100 mV
     - fixed for the bench DUT's leaves. With the catalogue's spirals (LD1 2.53 ohm, LS1 0.68 ohm at typ) the least VDS1 margin is 149.66 mV at the design current and 132.90 mV at 6.142 mA, so the headroom does not bind below the Pdc limit. Other leaves need the table run again. The gain study checks the headroom of each design it finds at all 19 points. It binds the designs with M2's body at VSS (100.9 mV and 102.6 mV), the best design keeps 111.3 mV at 5.79 mA with M2 in its isolated p-well, and the searches at 6.5 mA and above ended below 100 mV (Gain study, below).
   * - DR23
     - The replica's rppd copies of LD1 and LS1 did not follow the spirals' TopMetal2 corner, which moved the table by 5% to 7%.
     - serious
     - The servo senses the drain of M2 through an rppd and cap_cmim filter, and the bench DUT's spirals follow the spiral model at each res corner.
     - cells/stack_dc.spice with the catalogue's leaves, tests/bias_study.test (each spiral's parameters equal its cell's)
     - fixed. The stack carries the current at which RD2 and LD2 drop what RREF drops. RD2 is made of RREF's segment, and LD2's TopMetal2 spread adds about 4% to the rppd part of s, which is now 1.312.
   * - DR24
     - pdc_mc's worst case, ff_cold, had no measured sigma, and the table held no worst-sample ratio.
     - moderate
     - 20 samples at ff_cold and the highest 1.26 V crossing too, and a worst-sample ratio for each sampled point in the table.
     - the study's mc7 sets and data/bias_table.tcl, tests/bias_summary.test (the worst sample in both orders)
     - fixed. Worst ratios 1.0495 at tt, 1.0560 at ff_hot, 1.0548 at ff_cold and 1.0437 at the crossing. The sizer's use of them waits for the sizer.
   * - DR25
     - The budget rows were taken at 10 mW with a fixed bias current.
     - moderate
     - The rows at 9.7 mW with the bias current scaled, and a case just past 9.7 mW.
     - summarize.tcl limit, which takes each grid's own bias current
     - open for the sizer. The bias block's own current no longer scales with the stack, because the replica is gone. It is 0.031 mA to 0.049 mA over the 19 points, and the limit takes it at every point.

Spiral model against the drawn path
-----------------------------------

A held-out check of the seven catalogue leaves found the spiral model optimistic in L and R, which flatters Q, NF and the gain at the band edges. The figures in the state column are those of the leaves note (Spiral leaves, Catalogue), printed by ``tclsh scripts/spiral_table.tcl`` and by tests/spiral_model.test.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 20 10

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - state
   * - SM1
     - The modified Wheeler L lies 5% to 22% above a partial-inductance sum of the drawn body and 8% to 27% above it with the leads, most of it for want of a term for the 3 um TopMetal2. R counted the TopMetal2 rings alone and left out the leads, the TopMetal1 crossunders and the TopVia2 cuts, and C left out the crossunders' TopMetal1.
     - serious
     - The catalogue's L is the Greenhouse sum of the drawn path (lib/greenhouse.tcl), which must lie on the leaf's metal, with the layer thicknesses and heights from the kit's ITF stack. lext is the same sum's share of the leads. R is the DC resistance of the whole path at each res corner. Each TopVia2 landing is lengthened until its crossing's cuts add no more than its TopMetal1, and C counts the crossunders' TopMetal1.
     - tests/partial_inductance.test (bar, filament pair and square loop within 1%), tests/spiral_model.test (one pair of the sum, R and C of spiral_3_100 by hand, every leaf in ngspice within 5% of the sum), tests/spiral_layout.test (path on the leaf, cuts in the GDS, C within 5% of Magic)
     - fixed. R rose by 13% to 33% and C by up to 23% on the spirals that cross. spiral_4_100 now self-resonates at 13.4 GHz, below the 13.8 GHz rule, where it had 14.2 GHz, because of its longer landings. With square landings it would keep 14.0 GHz at 7.37 ohm instead of 6.15 ohm. Substrate loss, skin and proximity effect and the capacitance between turns are still not modelled.

Gain study
----------

DR18, DR19 and DR34 came from probes of the LNA at transistor level, and GS1 from the gain study's small-signal check. Their state comes from the run of study/gain/run.sh recorded in study/gain/summary.txt and results/ (Worst-case gain of the current-reuse LNA, in that study's note). The study holds every row at tt, ss_hot, ff_cold and ff_hot with VDD fed directly and through 1 nH, the stack current of each corner from data/bias_table.tcl, and VDS1 at least 100 mV above vdss1 at the table's 19 points.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 20 10

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - state
   * - DR18
     - A transistor-level search at ss_hot found a lowest S21 of 5.2 dB at 5.3 mA and 7.0 dB at 6.0 mA, about 6 dB below the first review's small-signal search, with LD1 at a 2.2 nH ceiling and a design that missed S11 and K at tt.
     - serious
     - A gain study at transistor level with every row held at all four corners and both feeds, three recorded attempts, and a small-signal cross-check, before the sizer is written.
     - study/gain with tests/gain_study.test (objective over band and corners in both orders, each row just past its limit, garbled and missing output, the rerun from a seed, rf.sp against the signed-off benches, the small-signal equivalent)
     - closed for the study. At 5.79 mA the best design holds 10.58 dB (attempt 3: M2 in an isolated p-well, an rppd across LG2, LD1 a 3 um 5-turn spiral of 3.71 nH and 8.3 ohm that the mended spiral model lets pass the 13.8 GHz rule), and 10.37 dB with kit rppd and cap_cmim. Attempt 1 (M2's body at VSS) reaches 9.43 dB, bound by the headroom, and attempt 2 (the p-well alone) 10.40 dB. The design sits on S11 and S22 at ff_cold and S11 at ff_hot, and spec:s21_min waits for the LNA after extraction.
   * - DR19
     - The gain searches took ss_hot as the worst gain case, and the designs of other searches that met every other row were 0.4 dB to 1.0 dB lower at ff_hot.
     - serious
     - The objective is the lowest S21 over all four corners and both feeds.
     - study/gain's objective and its one-factor steps
     - closed for the study. Every final design of the study is lowest at ss_hot through 1 nH, and on the best design ff_hot through 1 nH lies 0.03 dB above it, and binds once kit devices replace the ideal passives. Moving ss_hot's factors to tt one at a time gives -0.12 dB for the MOS corner, +0.33 dB for the rppd and TopMetal2 corner, -0.02 dB for cap_cmim, +0.92 dB for 85 C to 27 C, +0.08 dB for 1.14 V to 1.20 V and +0.14 dB for the bias table's 2.3% less current. The spirals' loss at wcs outweighs the rppd corner of RFB and RD2 in these designs.
   * - DR34
     - The earlier gain searches never held the 1 nH feed, and without a decoupling array their designs failed S22 and K through it.
     - serious
     - Every netlist that holds the 1 nH rows carries the damped decoupling array, with its C and damping as search variables.
     - study/gain, whose every netlist holds CDEC and RDEC and every search varies them
     - closed for the study. The best design's array is 11.05 pF with 2.42 ohm, at the bottom of the search's range of C. Through 1 nH its lowest S21 is 0.08 dB below the direct feed at ss_hot and 0.7 dB below at ff_cold and ff_hot, and S22 at ff_cold is 1.4 dB better. No search with the direct feed alone was run, so the feed's cost to the search is not separated from this.
   * - GS1
     - The device tables sweep 20 fingers as one ng=20 instance, while the LNA's netlist and cells write fingers as m=N of ng=1. At the same bias PSP gives the m=N form 29% more Cgg, 44% more Cgd and 55% more Cdd. A small-signal equivalent built from the tables reads S21 about 3 dB high at 6.85 GHz and 10.6 GHz on the gain study's designs.
     - serious
     - The sizer takes device capacitances of the netlist's own finger form, from tables swept in that form or from a probe of the instance.
     - tests/gain_study.test: the equivalent from probed instances within 0.5 dB of ngspice on S21 at three frequencies, and the one from the tables as the listed miss gain_study-smallsignal-table
     - open. With probed instances the equivalent of the best design is within 0.12 dB of ngspice on S21 at tt and ss_hot, and within 1.04 dB on S22 and 0.3 dB on S11 at the band edges, so the network model is right. The tables are not swept in the netlist's form yet.

Second reading of the plan
--------------------------

These cases were found by reading the plan. Cases S1 and S4 were probed with the shortest simulation that shows them. The others concern parts that are not built, so their rule is written into the pending row of that part.

.. list-table::
   :header-rows: 1
   :widths: 6 34 34 14 12

   * - id
     - case
     - finding and rule
     - covered by
     - state
   * - S1
     - The headroom budget leaves the LD1 drop out of the gate voltage of M2.
     - It holds, and the miss is larger than stated. At ss_hot with the plan's VDS1 of 0.43 V and LD1 of 18 ohm, the gate of M2 needs 1.32 V against 1.14 V (6 mA, M1 and M2 160 um), because the LS1 drop is missing too and VGS2 is 0.77 V. The isolated p-well returns only 61 mV. No single lever closes it. VDS1 of 0.30 V with LD1 of 6 ohm leaves 52 mV, or 92 mV with the isolated p-well. The sizer's headroom check must sum the LS1 and LD1 drops, VDS1, VGS2 at the true VSB and the replica source's compliance, at every corner.
     - study/headroom, ss_hot and tt runs, and study/bias_block
     - open, listed under the sizer's pending row. With the gate of M2 at VDD and M2 at 240 um in the bench DUT cells/stack_dc.spice, VDS1 stays at least 106.48 mV above vdss1 at every point of study/bias_block, the least at ss with bcs rppd, -40 C and 1.14 V, where the stack carries 6.67 mA. The sizer's own headroom check is not written yet.
   * - S2
     - A reference stuck at zero current passes a start-up bench that measures against its own final current, and a 100 ns ramp can start a loop that a slow lab supply cannot.
     - It holds, and DR16 replaced the sizer's value by the .op current of the same netlist. The start-up bench ramps VDD in 100 ns and in 10 ms from a discharged state, and the fault no_startup shows the case. Without its start-up branch the block stays off on the 10 ms ramp only in the cold crossings (ss at -40 C, ff with wcs rppd at -40 C and 1.14 V, tt at -40 C), so a slow lab supply can leave it off where a 100 ns ramp cannot.
     - benches/startup.sp, tests/startup.test and study/bias_block/results/no_startup.txt
     - the bench is built. The fault test at the locked corners is a listed miss, because the block starts there without its branch.
   * - S3
     - Lead and return inductance of LS1 is comparable to LS1 itself (about 0.2 nH against 0.29 nH), and neither the sizer nor the extraction carries it.
     - Not simulated, because no spiral or LNA layout exists. pex must compute each RF lead's and ground return's inductance from its drawn length and add it to the adjoining inductor2 as a parameter, and the sizer's network must include it.
     - pex and the spiral model
     - not built, listed under the spiral model's pending row
   * - S4
     - A beta multiplier varies as 1/R squared, so the rppd corner alone spreads it 1.49 to 1 against the 1.25 to 1 that Pdc and S21 allow.
     - It holds, with smaller numbers. With kit devices, ff_hot over ss_hot is 1.41 in strong inversion, because the resistor part is 1.33 (R to the power 1.6) and the rppd segment spreads 1.195, not 1.22. The weak-inversion variant gives 1.39, because its MOS corner part rises to 1.13. From 6 mA at ss_hot that is 8.4 mA and 10.6 mW at ff_hot. Any reference set by one rppd must hold its MOS and supply dependence together within 1.046.
     - study/bias_spread, ten .op runs, and study/bias_block
     - open. The PTAT plus CTAT reference of study/bias_block follows 1/R, not 1/R to the power 1.6, so its rppd part is 1.226. Its MOS corner part is 1.245, because both of its terms rise at ss, and s over the crossings is 1.535 (listed miss bias-plan-spread).
   * - S5
     - LD2 and RD2 return RF current through the VDD pin, with no on-chip decoupling and an ideal supply in every bench.
     - Not simulated, because the LNA is not built. The LNA gets a damped VDD-to-VSS decoupling array in schematic, layout and area budget, and the sp, noise and supply benches also run with a stated supply-feed inductance against the same limits.
     - the sp, noise and supply benches
     - half built. The sp and noise benches feed VDD through {lfeed} and 0.1 ohm, and the locked RF rows run them at 0 and 1 nH. The supply step bench and the decoupling array are not built, and each has its pending row.

Checks that the plan gives to the project
-----------------------------------------

The plan asks for own checks of LU.b and of wide-line spacing. The drc of ``signoff run`` already runs the kit's LU.b, M1.e, M1.f, M2.e to M5.f and TM2.bR rules, as its KLayout logs of the m1 array run show, so an own copy of those checks would repeat a sign-off check. They are not written, and their pending rows say why.

The guard ring closure check is written, because no sign-off check can see an open ring that is still one VSS net. Its fault entry guard_ring_cut first passed with the ring open, because the tile script loaded the earlier layout of the same cell from the copied build folder and drew over it. The tile script now removes an earlier layout before it draws, and the test tile-rerun holds that.
