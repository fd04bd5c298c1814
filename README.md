# functionsizer

functionsizer sizes a two-stage current-reuse UWB LNA (3.1 GHz to 10.6 GHz) for IHP SG13G2 1.2 V CMOS from closed-form equations in Tcl. Every size is then proved by transistor-level simulation in ngspice, by a Magic layout tiled from hand-drawn leaf cells, and by sign-off after extraction. The LNA is meant for the front end of an impulse-radio UWB receiver.

The first cells are the sg13_lv_nmos arrays that M1 and M2 are built from, the bias block at transistor level with its op and start-up benches, and a catalogue of seven TopMetal2 spirals with their pi model, whose L is a partial-inductance sum of the drawn path, each signed off as its own cell. The S-parameter, noise and IIP3 benches are written and proved on networks with known answers. The sizer has its specification, its corner device tables and its first command, `verify-doc`. A gain study at transistor level (study/gain) found element values that hold every binding row at the four locked corners and both feeds at 5.79 mA, with a lowest S21 of 10.58 dB (10.37 dB with kit rppd and cap_cmim) and little margin elsewhere. The sizing command itself, the bias block's layout, the supply step bench and the LNA are not built yet, and each of them has a row in signoff/pending.

## Setting up

On a fresh machine of the `chip` kind (Magic, KLayout, ngspice, signoff and the PDK in /opt/pdk), two commands do all the set-up:

```
scripts/install.sh
export PDK_ROOT=/opt/pdk PDK=ihp-sg13g2
```

The first installs the Debian packages that the project uses when they are missing and stops if a tool or the PDK is not there.

## Building and testing

```
make            # every layout and netlist, in build/
make test       # the project's tests, ending with a line "N passed, N failed"
make calibrate  # the RF benches on their calibration networks alone
```

`make` also sweeps the kit's sg13_lv_nmos and sg13_lv_pmos into build/data, and signoff holds the committed tables in data/ equal to that fresh run. `make device-tables` rewrites the committed ones. `make check` runs the own layout checks of `scripts/check_layout.py` on every array and spiral, and `make test` runs them too. `make leaves` rewrites the spiral leaves, their catalogue and their schematics from leaves/spiral_sizes.tcl, and `tclsh scripts/spiral_table.tcl` prints the model table of the spiral leaves note from that catalogue. `make drc` and `make lvs` run those groups of the sign-off alone while a layout is being worked on.

## Sign-off

The project needs the `signoff` command, which judges what `make` has built against the locked specification in signoff/lna.limits.toml:

```
signoff run signoff/lna.toml
```

Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, which lists every figure, cell, view and fault that is not built or not met yet. CI runs `.ci/run`, which installs, builds, tests, signs off and prints that list.

## Cells

| cell | contents | layout | schematic |
| --- | --- | --- | --- |
| m1_array_small | 8 fingers of sg13_lv_nmos, W = 2 um, L = 0.13 um, a dummy at each end, guard ring | build/m1_array_small/m1_array_small.gds | cells/m1_array_small.spice |
| m1_array | the same with 120 fingers (W = 240 um) | build/m1_array/m1_array.gds | cells/m1_array.spice |
| lna | the LNA, not laid out yet | | |
| spiral_1_40 to spiral_5_100 | one square TopMetal2 spiral each, 0.1 nH to 5.4 nH with its leads, with IND, PWell.block and a ptap tie; extracted by our own extraction (Spiral leaves) | build/spirals/NAME.gds | cells/NAME.spice |
| bias | current reference, mirrors, start-up branch, servo that holds the drain of M2 at the drop of RREF, and the VG1 filter; schematic only | | cells/bias.spice |
| stack_dc | bench DUT with the LNA's ports: the bias block, RG1, RG2, RD2, M1 (160 um), M2 (240 um), and spiral_2_120, spiral_3_100 and spiral_1_100 as LD2, LD1 and LS1 in the spiral model; never signed off | | cells/stack_dc.spice |

cells/bias.spice is written by hand above its marker line. Below it, `tclsh cells/chains.tcl` types out the rppd chains from the counts at its top, and it must be run after a count changes. tests/chains.test holds the committed file equal to its output.

The arrays' ports:

| port | description |
| --- | --- |
| D | drain strap, Metal2, 5.35 um wide over the top half of the row |
| G | gate pad, Metal2, at the left end of the row |
| S | source strap, Metal2, 5.35 um wide over the bottom half of the row |
| VSS | guard ring, Metal1, which also ties both dummies |

## Benches

| bench | prints | run by |
| --- | --- | --- |
| benches/op.sp | pdc_mw, idd_ma, vds1_mv (from the drain and source nets of M1) | signoff (bench op), tests/bench.test |
| benches/startup.sp | startup_ratio (final supply current over the .op current with the wanted state forced) and startup_ns, after a VDD ramp of {ramp} from 0 V | signoff (bench startup, own row startup_ratio at 100 ns and 10 ms), tests/startup.test |
| benches/sp.sp | s21_min_db, s21_avg_db, s21_ripple_db, s11_max_db, s22_max_db, s12_max_db from 3.1 GHz to 10.6 GHz, and k_min and delta_max from 0.1 GHz to 30 GHz | signoff (bench sp), tests/sp_bench.test |
| benches/noise.sp | nf_max_db and nf_avg_db from 3.1 GHz to 10.6 GHz | signoff (bench noise), tests/noise_bench.test |
| benches/iip3.sp | iip3_dbm (the lower of the two products' intercepts at the lower power) and iip3_shift_db (how far either intercept moves between the two powers) | signoff (bench iip3), tests/iip3_bench.test |

Each instantiates `xdut RFIN RFOUT VDD VSS lna`, so signoff runs it on the extracted LNA once that exists. Until then `scripts/bench.tcl` runs a deck on any DUT netlist with the header that signoff writes:

```
tclsh scripts/bench.tcl -deck benches/op.sp -dut cells/stack_dc.spice -dut cells/bias.spice \
    -dir build/op_tt -corner tt
```

A corner is given by name from the lock (`-corner`) or option by option (`-process`, `-res`, `-cap`, `-temp`, `-vdd`). `-param name=value`, `-seed N -mismatch` and `-expect name,...` are optional. The runner copies the kit's .spiceinit into the run folder and runs ngspice with one thread. It writes the supply and every `-param` after the deck as well as in the header, as signoff does, so a `.param` in a deck is only a default. A deck that sets vdd is refused. The runner exits 2 on a refused input and 1 when ngspice reports an error or a figure is missing or not a number.

### RF benches

The sp, noise and iip3 benches feed VDD from {vdd} through benches/feed.inc, an inductor of {lfeed} in series with 0.1 ohm. lfeed defaults to 0, and the locked RF rows also run it at 1 nH. The ports are ideal and live only in the benches, so the reference planes are the LNA's pins.

- sp sweeps 3.1 GHz to 10.6 GHz linearly in 50 MHz steps, so both band edges are sweep points (DR8). S21's average is the mean of the linear |S21|^2, printed in dB. K and |Delta| are taken over a log sweep of 100 points a decade from 0.1 GHz and one more point at 30 GHz, because the log sweep stops at 29.5 GHz. signoff/lna.toml lists s11_max_db, s22_max_db and s12_max_db in as_printed (DR5).
- noise drives the LNA from a 50 ohm resistor held at 290 K and loads it with a noiseless 50 ohm. The noise factor is the input-referred noise over 4k(290 K)Rs, and its average is the mean of the linear factor, printed in dB (DR4). The deck sets the source's dtemp from the bench temperature, because ngspice 45 puts the noise of a resistor given `temp=` about 27 K above that temperature.
- iip3 drives two tones of equal available power at 7.0 GHz and 7.1 GHz, at -40 dBm and -30 dBm each, and reads v(RFOUT) over a 20 ns Hann window after 10 ns of settling, on a uniform 1 ps grid with reltol 1e-5. Every tone and product is a multiple of 50 MHz and has its own bin. Each product's intercept is Pin plus half the gap between its tone and itself (2f1 - f2 against f1, 2f2 - f1 against f2).

`make calibrate` runs the three decks on networks whose figures are worked by hand in the tests (tests/rf.tcl), each held to 0.05 dB, K and |Delta| to 0.5%, and IIP3 to 0.5 dB:

| network (tests/cases/benches) | what it shows |
| --- | --- |
| pad_6db | S21 -6.02 dB, K 2.125, \|Delta\| 0.25, NF 6.13 dB at 27 C, 6.73 dB at 85 C and 5.33 dB at -40 C |
| series_50 | S21 -3.52 dB, S11 -9.54 dB, NF 10 log10(1 + T / 290 K) |
| shunt_1pf, shunt_1nh | the worst S11 and S22 at 10.6 GHz (-1.34 dB) and at 3.1 GHz |
| series_2nh, series_1pf | the lowest S21 and highest S12 at opposite band edges |
| shunt_rc, shunt_rl | NF highest at 10.6 GHz and at 3.1 GHz, \|Delta\| highest at 0.1 GHz and at 30 GHz |
| active_k, active_k_edge, active_k_low | K of a transconductor with a feedback capacitor, 0.66 near 6.5 GHz and falling to 0.84 at 30 GHz itself, and of one with resistive feedback and an input loss, least at 0.1 GHz |
| unilateral | no finite K, so the run fails |
| cubic | IIP3 of y = a1 x + a3 x^3, 10 log10(A^2 / (2 x 50 ohm x 1 mW)) with A^2 = 4/3 \|a1 / a3\| |
| cubic_notch_low, cubic_notch_high | the cubic behind a notch below or above the tones, so the lower intercept is the upper product's or the lower product's |

The fault entry noise_source_at_bench (tests/faults/noise_source_at_bench.patch) leaves the noise bench's source at the bench temperature, and signoff requires `make calibrate` to fail on it: the pad at 85 C then reads 6.94 dB.

## Sizer

```
tclsh functionsizer.tcl verify-doc
```

`verify-doc` recomputes the worked examples of the reference papers with the sizer's own formulas (lib/formulas.tcl) and prints each beside the value that the paper prints. Three rows gate the command. Each fails when the recomputed value is more than 1% from the expected one, and the exit status is 1 when any of them fails.

| row | expected | gates |
| --- | --- | --- |
| M1 width from the square law (the dual-wideband notch LNA paper, Section II.A) | 116 um | yes |
| resonance of 1.2 nH + 0.236 nH with 131.683 fF (the same paper, Section II.B) | 11.57 GHz | yes |
| width for Cgs = 2/3 Cox W L = 131.683 fF (the same paper, Section II.B) | 116 um, where the paper prints 110 um | yes |
| unit of the notch frequency with Ceq as the series value of Cb2 and Cgs3 (the same paper, Section II.C) | Hz, where the paper's sum of reciprocals gives S | no |
| FoM of the UWB LH-LNA paper (equation (6) and Table 2) with the average gain in dB or as a power ratio and the noise as F, F - 1 or NF in dB | the paper's 33.89, which no reading of Table 2 reaches (4.3 to 27.8) | no |

The fault entry cgs_factor (tests/faults/cgs_factor.patch) changes the factor 2/3 of Cgs to 1/3, and signoff requires `verify-doc` to fail on it.

spec/uwb_lna.tcl is the LNA's specification as a Tcl dict: the band, VDD, the binding and stretch figures of the locked limits, the VDD feeds, the four locked corners and the crossings ss_cold and ff_hot_1v14. lib/lnaspec.tcl reads it in a safe interpreter that holds no command but return and list. A missing or unknown key, a key given twice, a value that is not a number or out of range and a reversed band are refused with a message that names the key, and the caller writes nothing.

### Device tables

data/sg13_lv_nmos.tcl and data/sg13_lv_pmos.tcl are generated by `tclsh scripts/device_table.tcl [-spec SPEC] [-out DIR] [-dir RUNDIR] [-workers N]`. For every corner and crossing of the specification it runs one ngspice sweep of 20 fingers of 2 um at L = 0.13 um through scripts/bench.tcl, one thread each. The grid is VGS from 0.3 V to 1.0 V in 25 mV steps, VDS of 0.3 V, 0.4 V and 0.6 V, and VSB of 0 V, 0.5 V and 0.75 V (magnitudes for the PMOS).

| column | unit | from |
| --- | --- | --- |
| id_w | uA/um | the operating point |
| gm_id, gds_id | 1/V | real parts of the AC drain current with the gate and with the drain driven |
| cgs_w, cgd_w, cdb_w | fF/um | imaginary parts of the AC gate and drain currents at 1 GHz |

PSP's operating-point cgg leaves out the overlap capacitance and is about a third of the AC value (DR1), so no capacitance is taken from it. Corners that share process and temperature share one sweep. The tables are written under temporary names and renamed only when every run has passed, so a failed run keeps the previous tables.

lib/devicetable.tcl reads a table strictly and interpolates linearly in VGS and between the VDS and VSB grid points. `devicetable::vgs_for` gives the VGS of a given ID/W. A corner that the table lacks and a bias outside its grid stop the caller with the corner's name. `tclsh scripts/device_figures.tcl` prints the fixed-VGS currents and the body effect that doc/design_review.rst records against DR9 and DR11.

## Studies

study/bias_block runs the bias block at the four locked corners and every crossing, and writes data/bias_table.tcl, the stack current per corner and crossing, the worst mismatch samples and the highest design current that the sizer will read. Its README gives the design, the seven recorded attempts of two rounds, the mismatch split and the figures. study/headroom and study/bias_spread hold the earlier probes.

study/gain searches the element values of the LNA at transistor level for the highest lowest S21 over the four locked corners and both feeds, with every other binding row and M1's headroom held, at the design current that the bias table allows and at five others. Its README gives the best design, the three attempts, the binding corner's one-factor steps, the current table, the rerun with kit rppd and cap_cmim, and a small-signal equivalent of the network checked against ngspice.

```
make bias-study    # study/bias_block/run.sh, about 4 min with eight workers; WORKERS=N sets the count
make gain-study    # study/gain/run.sh, about 80 min with six workers
```

`tclsh scripts/mismatch_split.tcl` predicts the mismatch sigma of a DC current by device group. It steps a source in series with every MOS gate and rppd chain of the DUT, and combines each sensitivity with the device's sigma from the kit's mismatch libraries (lib/mismatch.tcl). Its usage line lists the options, and study/bias_block/groups.txt is an example of its groups file.

## Listed misses

A test named in tests/misses.txt fails for the reason written beside it. Its failure is printed on every run but does not fail it, and a listed test that passes fails the run, so the list stays true. It holds:

- bias-plan-spread: s of the bias block is 1.648 against the plan's 1.25.
- bias-plan-mismatch_tt, _ff_hot, _ff_cold and _crossing: the stack current's sigma over mean is 3.66%, 4.10%, 3.98% and 3.42% against the plan's 1.5%.
- gain_study-smallsignal-table: a small-signal equivalent built from the device tables reads S21 3 dB to 4 dB high at 6.85 GHz, because the tables describe 20 fingers as one device (ng=20) and the LNA's netlist uses m=N fingers of ng=1, which PSP gives more gate and drain capacitance.

## Layout

The transistor and guard-ring leaves in leaves/ are drawn by hand in Magic's own format. The spiral leaves are regular rings, so `scripts/spiral_leaf.tcl` types them out from their sizes (Spiral leaves). `scripts/tile.tcl` places the leaves and draws the straps, the gate lead and the ring between them. It draws no device of its own.

```
magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
    scripts/tile.tcl layout/m1_array.sizes.tcl [OUTDIR]
```

The sizes file is a Tcl dict in the form that the sizer will write, for example `cell m1_array` and `m1 {fingers 120}`. A missing or garbled file, a missing key, a cell name that is not a plain identifier and a finger count that is not a positive decimal integer are refused with exit status 2, and no layout is written.

- nmos_finger holds one gate and both of its contact columns at a pitch of 0.51 um. Neighbouring fingers overlap on a shared column, and every second finger is mirrored, so the columns alternate source and drain and each carries a via to its own strap.
- nmos_dummy is a finger on its own Activ island, 0.21 um from the row, with gate, source and drain on VSS. Its own island keeps VSS off the array's source, which is not grounded in M1 (it goes to LS1).
- The straps are 5.35 um of Metal2, which carries 10.7 mA at the kit's 2 mA/um against a stack current of about 6 mA.
- The gate bar is 1.3 um of Metal1 over the whole row. In the netlist that `signoff run signoff/lna.toml` extracts with parasitics = "rc", G reaches the gates of m1_array through 3.9 ohm.
- ptap_ring_side (2 um long) and ptap_ring_corner close a ring of p+ Activ, contacts and Metal1 around the array. The ring is sized up to whole sides.

## Own layout checks

`scripts/check_layout.py GDS --check NAME` (KLayout Python, run with `$PYTHON_EXE`) makes the checks that the kit's DRC deck does not. Each check applies to its own kind of cell, so at least one must be named. It exits 1 on a violation and prints its place, and 2 when the input cannot be checked (no check named, no GDS, an unreadable one, a missing cell, or nothing of the check's kind, such as no NMOS gate or no IND area).

- guard_ring: every NMOS gate lies inside a closed loop of p+ Activ and inside a closed loop of Metal1 that touches it. An open ring is reported near its gap.
- spiral_path: inside each IND area, TopMetal2, TopVia2 and TopMetal1 join the pin labelled LA to the pin labelled LB. Overlap without a TopVia2 cut joins nothing, and every piece that joins fewer than two others or terminals is reported, with each end face of its TopMetal2 that no cut or pin reaches, as the place of the break.

`make check` runs guard_ring on the arrays and spiral_path on the spirals.

The fault entry guard_ring_cut in signoff/lna.toml leaves one side piece out of every ring (tests/faults/guard_ring_cut.patch), and `signoff run` requires `make check` to catch it. Neither drc nor lvs can, because the open ring is still one VSS net.

The spiral fault entries take the inner crossunder of spiral_3_100 out with its TopVia2 cuts (spiral_underpass) or take only its cuts out (spiral_via). `make check` catches both. The kit's LVS deck still finds the inductor in both, and signoff counts the broken spiral's own extraction as an error rather than a failure, so spiral_underpass_lvs, spiral_via_lvs and spiral_underpass_pex stay open with 'tool:' rows in signoff/pending (Spiral leaves, Continuity).
