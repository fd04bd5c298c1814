# Spiral leaves

The LNA's six spirals are picked from a catalogue of square TopMetal2 spirals, each a leaf that is signed off on its own before the LNA is tiled. The kit has no inductor model and Magic can't extract one, so each leaf carries the marks that the kit's LVS deck needs, our own pi model stands in for the device, and our own extraction writes it back.

## Drawing

The rings are regular, so `scripts/spiral_leaf.tcl` types each leaf out in Magic from its turns, inner side d, width w and space s, and `tclsh scripts/spirals.tcl` (or `make leaves`) runs it for every entry of leaves/spiral_sizes.tcl. The same run writes the catalogue leaves/spirals.tcl and the schematics cells/spiral_*.spice. No PCell of the kit drew any of them, and tests/spiral_layout.test holds the committed files equal to a fresh run.

- Turn k runs from d/2 + (k - 1)(w + s) to that plus w from the centre. The outer turn opens at the bottom, where both terminals leave the IND area on TopMetal2.
- Neighbouring turns cross at the top and the bottom in turn, in the kit's symmetric style. At a crossing TopMetal2 jogs from the outer track on the left to the inner track on the right, and TopMetal1 jogs the other way beneath it. Each end of the TopMetal1 meets TopMetal2 through a square of TopVia2 cuts that Magic draws at 0.9 um.
- The IND area and PWell.block reach 30 um beyond the outer turn, and the terminals run 4 um past it to their LA and LB labels.
- A 1 um ptap with Metal1, labelled VSS, sits 2 um below the IND area, so the inductor's substrate terminal has a net.
- On a single turn the terminals are s apart, because the kit's deck reads the only TopMetal2 gap inside the IND area as s. With two turns or more they are two pitches apart.

Magic's GDS has no IND.pin, IND.text or device TEXT. `scripts/mark_devices.py` adds them to every cell with an IND area: an IND.pin 1 um deep where each terminal crosses the IND edge, found from the TopMetal2 label outside, IND.text LA and LB on those pins, and the TEXT inductor2 at the centre. build/spirals/NAME.gds is the marked layout that signoff checks.

## Catalogue

The figures come from models/spiral.lib's expressions (lib/spiral.tcl computes the same ones), with R at res_typ. The kit's deck extracted exactly these w, s, d and nr_r from every leaf in `signoff run signoff/lna.toml --only drc,lvs,pex` on the commit that added them, where all seven passed drc, lvs and pex.

| leaf | turns | d (um) | w (um) | s (um) | outer (um) | L (nH) | R (ohm) | C (fF) | self-resonance (GHz) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| spiral_1_40 | 1 | 40 | 8 | 4 | 56 | 0.097 | 0.26 | 16.9 | 176 |
| spiral_1_100 | 1 | 100 | 8 | 4 | 116 | 0.264 | 0.59 | 38.1 | 71 |
| spiral_2_60 | 2 | 60 | 8 | 4 | 100 | 0.558 | 0.88 | 40.6 | 47 |
| spiral_2_120 | 2 | 120 | 8 | 4 | 160 | 1.182 | 1.54 | 71.1 | 24.6 |
| spiral_3_100 | 3 | 100 | 8 | 4 | 164 | 2.096 | 2.18 | 87.6 | 16.6 |
| spiral_4_100 | 4 | 100 | 4 | 2 | 144 | 3.837 | 5.37 | 65.1 | 14.2 |
| spiral_5_100 | 5 | 100 | 5 | 2 | 166 | 5.812 | 5.85 | 89.9 | 9.9 |

L and C leave out the leads. Each lead runs 34 um beyond the outer turn, which adds about 6 fF and, at the architecture's 1 nH/mm, 34 pH. The catalogue gives both, and the own extraction passes the lead inductance to the model as lext. On spiral_1_40 the leads add a third to L, so the sizer must use lext there. spiral_5_100 self-resonates at 9.9 GHz, below 1.3 times 10.6 GHz, so it can only serve below the band's top.

## Model

models/spiral.lib defines `.subckt inductor2 LA LB SUB` with w, s, d, nr_r, cox_scale (default 1) and lext (default 0). L is the modified Wheeler expression for a square spiral from Simple Accurate Expressions for Planar Spiral Inductances (Mohan, Hershenson, Boyd and Lee), with K1 = 2.34 and K2 = 2.75. R is the TopMetal2 sheet resistance times the centre-line length over w. Half of the oxide capacitance sits at each end.

`scripts/spiral_tech.tcl` reads the constants from the kit's files and writes models/spiral_tech.lib and data/topmetal2.tcl. The sheet resistance is 11, 15 and 7 mohm/sq from the typical, high and low variants of the Magic extraction rules, and the model picks one from the rsh_rppd that the kit's res_typ, res_wcs or res_bcs section sets. The kit's comments give 14.5 and 7.5 for the corners, which Magic rounds to whole milliohms. A run without a res section, or with rsh_rppd more than halfway beyond the outer sections, fails rather than picking one. The kit's _mismatch sections keep rsh_rppd at its section's value, but its _stat sections draw it with a sigma of 3.3%, so a run on those lands on a corner's sheet resistance and fails beyond about 1.5 sigma. The area and edge capacitance to substrate are 3.233 aF/um2 and 31.175 aF/um.

### Capacitance

The first form of the model put edge capacitance on both edges of the whole path, as the architecture's Device models section describes. Magic's extraction of the leaves (the own extraction of each leaf, made by `make spirals`) gave far less on the tighter spirals:

| leaf | every edge (fF) | one plate, with leads (fF) | Magic (fF) |
| --- | --- | --- | --- |
| spiral_1_40 | 16.9 | 23.4 | 20.9 |
| spiral_1_100 | 38.1 | 44.6 | 42.1 |
| spiral_2_60 | 56.5 | 47.1 | 51.1 |
| spiral_2_120 | 98.8 | 77.6 | 80.9 |
| spiral_3_100 | 139.7 | 94.0 | 101.8 |
| spiral_4_100 | 147.0 | 70.5 | 76.5 |
| spiral_5_100 | 208.8 | 95.6 | 105.0 |

The gaps of 2 um to 4 um are small against the TopMetal2's height above the substrate, so the field under a gap ends on the neighbouring turns. The model therefore takes the turns and gaps as one plate of (outer² - d²) with edge capacitance on its outer and inner edges only. With the leads added it lies within 12% of Magic on every leaf and within 8% on spiral_3_100, which tests/spiral_layout.test holds to 10%. Counting every edge was up to twice Magic's value, and a spiral of wide spacing would sit between the two forms.

There is no substrate loss, no capacitance between turns, no skin effect and no field solver, so Q from this model is optimistic. The datasheet must say so.

## Extraction

`scripts/pex_spiral.tcl` writes build/spirals/NAME_extracted.spice, which signoff takes as the cell's extraction. It first runs the continuity check on the marked GDS. A whole spiral is written as the inductor2 with its catalogue sizes, its lead inductance as lext and cox_scale = 0, and Magic's capacitance to substrate split into two capacitors at LA and LB. A broken one is written with Magic's capacitors and no inductor, so it no longer matches its schematic.

## Continuity

`scripts/check_layout.py --check spiral_path` takes each IND area, makes each TopMetal2 and TopMetal1 piece inside it a node and each TopVia2 cut inside both an edge, and fails unless LA's pin reaches LB's. Overlap without a cut joins nothing. On a failure it names every piece that joins fewer than two others or terminals, and each end face of such a TopMetal2 piece that no cut or pin reaches, which is where the path breaks.

The kit's LVS deck takes TopMetal2 and TopMetal1 merged, without their vias, as the inductor's core. With three turns the other crossing keeps that core in one piece, so it still finds the inductor when an inner crossunder is gone or has lost its cuts. The fault entries in signoff/lna.toml plant both on spiral_3_100 (tests/faults/spiral_underpass_open.patch and spiral_via_open.patch). The continuity check catches both, and the lvs entries stay open with 'tool:' rows in signoff/pending. The pex entry stays open too, because signoff reports the broken spiral's extraction as an error rather than a failure, and its faults check counts only a failure.
