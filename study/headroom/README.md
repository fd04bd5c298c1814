# Headroom of the M1/M2 stack

M1 and M2 share one current. The gate of M2 must therefore sit at the drop across LS1, plus VDS1, plus the DC drop across LD1, plus VGS2 with the body effect of a source well above VSS. The replica that biases this gate must hold it below VDD with room left for its own current source. The plan (functionsizer architecture, section Headroom budget) gives about 1.10 V at ss_hot from VDS1 + VGS2 alone. A review case against the plan claims that the LS1 and LD1 drops are missing from that sum, that VGS2 is larger than the 0.67 V it implies, and that the isolated p-well fallback does not make up the difference.

We probed this with single sg13_lv_nmos devices (the kit's PSP model) in DC only. The case holds, and the shortfall is larger than the review states.

## What was run

| run | deck | models | VDD | temperature |
| --- | --- | --- | --- | --- |
| ss_hot run | headroom_ss_hot.cir | cornerMOSlv.lib, mos_ss | 1.14 V | 85 C |
| tt run | headroom_tt.cir | cornerMOSlv.lib, mos_tt | 1.20 V | 27 C |

Both decks include headroom_bench.inc and are run by `study/headroom/run.sh`, which copies the kit's .spiceinit into build/study/headroom/ and calls `ngspice -b` (ngspice-45, one thread) there. The RUN, ROW and STACK lines of each log are kept in build/study/headroom/headroom_<corner>.txt. A ROW line holds VDS1, LD1, the device, ID (mA), then VS, VDS, VGS and vdss (mV), gm/ID and gds/ID (1/V), and the gate voltage and room (mV). For M1 rows the last two are the gate of M1 and have no meaning as room.

Each device sits on ideal sources. Its source is held at the voltage it would have in the stack, its drain at what VDD leaves after RD2 and LD2, and its gate at its source plus a swept VGS (0.3 V to 1.1 V in 1 mV steps). A `meas` finds the VGS that gives the target current, and an operating point at that VGS gives vdss (PSP's saturation voltage), gm and gds. The stack resistances are below.

| element | DC value | note |
| --- | --- | --- |
| LS1 | 3 ohm | assumed, "a few ohm" |
| LD1 | 18 ohm | upper bound, also run at 6 ohm |
| LD2 | 3 ohm | assumed |
| RD2 | 20 ohm | |

The same values are used at tt, although LD1 is likely below 18 ohm at 27 C. The candidates are those of the plan: case A (5 mA, M1 240 um, M2 120 um) and case B (6 mA, M1 160 um, M2 160 um), all at L = 0.13 um in fingers of 2 um. M2 is probed with its body at VSS and, for the fallback, with its body tied to its source (VSB = 0). The gate of M2 in the tables is the full sum above, and the room is VDD minus that gate voltage.

## Budget at ss_hot

VDS1 = 0.43 V and LD1 = 18 ohm as in the plan (ss_hot run).

| item | case A, 5 mA | case B, 6 mA |
| --- | --- | --- |
| LS1 drop | 15 mV | 18 mV |
| VDS1 | 430 mV | 430 mV |
| LD1 drop | 90 mV | 108 mV |
| source of M2 (VSB) | 535 mV | 556 mV |
| VDS2 | 490 mV | 446 mV |
| VGS2, body at VSS | 777 mV | 768 mV |
| gate of M2, body at VSS | 1312 mV | 1324 mV |
| room below 1.14 V, body at VSS | -172 mV | -184 mV |
| VGS2, isolated p-well | 718 mV | 707 mV |
| gate of M2, isolated p-well | 1253 mV | 1263 mV |
| room below 1.14 V, isolated p-well | -113 mV | -123 mV |

| device (ss_hot run) | ID | VDS | VGS | vdss | gm/ID | gds/ID |
| --- | --- | --- | --- | --- | --- | --- |
| M1, 240 um | 5 mA | 430 mV | 641 mV | 199 mV | 9.5 /V | 0.68 /V |
| M1, 160 um | 6 mA | 430 mV | 710 mV | 234 mV | 7.5 /V | 0.56 /V |
| M2, 120 um, body at VSS | 5 mA | 490 mV | 777 mV | 242 mV | 7.1 /V | 0.54 /V |
| M2, 160 um, body at VSS | 6 mA | 446 mV | 768 mV | 236 mV | 7.4 /V | 0.60 /V |

Both devices are saturated at these points. Note that vdss is 0.20 V to 0.24 V, not the 0.19 V of the plan's table.

Against the review's statements (ss_hot run):

| review | probe |
| --- | --- |
| gate of M2 1.21 V once the LD1 drop is added | 1.32 V (case B), because the LS1 drop is also missing and VGS2 is larger |
| VGS2 of 0.67 V is too low | 0.77 V for 6 mA in 160 um, 0.78 V for 5 mA in 120 um |
| without body effect about 0.6 V, too little for 6 mA | 0.71 V is needed at VSB = 0 |
| the isolated p-well returns at most 0.09 V | it returns 61 mV (case B) and 59 mV (case A) |
| no room left for the replica's current source | the room stays negative (-123 mV) with the isolated p-well |

We did not read the drain current at VGS = 0.6 V, so the review's 2.5 mA figure was not checked directly.

## What closes it

Around the loop, room = VDS2 + I (RD2 + RLD2) - VGS2. At 6 mA the resistive drop above M2 is 138 mV and VGS2 is 0.69 V to 0.77 V, so M2 needs a VDS2 of about 0.6 V or more before any room appears. VDS1 is whatever is left, and that is the lever with the largest effect. The table gives the room for case B at ss_hot (ss_hot run).

| VDS1 | LD1 | M2 160 um, body at VSS | M2 160 um, isolated p-well | M2 240 um | M2 320 um |
| --- | --- | --- | --- | --- | --- |
| 430 mV | 18 ohm | -184 mV | -123 mV | -133 mV | -102 mV |
| 430 mV | 6 ohm | -99 mV | -46 mV | -49 mV | -18 mV |
| 350 mV | 18 ohm | -90 mV | -38 mV | -40 mV | -8 mV |
| 350 mV | 6 ohm | -6 mV | 39 mV | 44 mV | 76 mV |
| 300 mV | 18 ohm | -32 mV | 16 mV | 19 mV | 50 mV |
| 300 mV | 6 ohm | 52 mV | 92 mV | 102 mV | 134 mV |
| 250 mV | 18 ohm | 27 mV | 68 mV | 77 mV | 108 mV |
| 250 mV | 6 ohm | 110 mV | 144 mV | 160 mV | 192 mV |

Taken alone, from the plan's point (430 mV, 18 ohm), the levers return:

- VDS1 lowered to 0.30 V: 152 mV
- LD1 at 6 ohm instead of 18 ohm: 85 mV
- M2 widened from 160 um to 320 um (lower current density): 82 mV
- isolated p-well for M2: 61 mV

No single lever gives positive room, so at least two must be combined. Lowering VDS1 has a cost in M1, as shown below for case B (ss_hot run).

| VDS1 | VGS1 | vdss | VDS1 - vdss | gm/ID | gds/ID |
| --- | --- | --- | --- | --- | --- |
| 430 mV | 710 mV | 234 mV | 196 mV | 7.5 /V | 0.56 /V |
| 350 mV | 717 mV | 237 mV | 113 mV | 7.5 /V | 0.67 /V |
| 300 mV | 722 mV | 239 mV | 61 mV | 7.4 /V | 0.80 /V |
| 250 mV | 728 mV | 243 mV | 7 mV | 7.2 /V | 1.05 /V |

At 0.30 V the intrinsic gain of M1 (gm/gds) falls from 13 to 9, and 0.25 V is at the edge of saturation. The STACK lines check the loop directly. With the gate of M2 tied to VDD (zero room), and the stack carrying its target current, VDS1 settles as shown below.

| stack | LD1 18 ohm, ss_hot run | LD1 6 ohm, ss_hot run | LD1 18 ohm, tt run | LD1 6 ohm, tt run |
| --- | --- | --- | --- | --- |
| case A, body at VSS | 283 mV | 343 mV | 367 mV | 427 mV |
| case B, body at VSS | 273 mV | 345 mV | 356 mV | 428 mV |
| case B, isolated p-well | 315 mV | 387 mV | 407 mV | 479 mV |

So with the plan's LD1 and the body at VSS, M1 can have at most 273 mV at ss_hot even before the replica takes any room, which is about 30 mV above its vdss.

## Contrast at tt

VDS1 = 0.43 V and LD1 = 18 ohm (tt run).

| item | case A, 5 mA | case B, 6 mA |
| --- | --- | --- |
| VGS1 | 611 mV | 676 mV |
| VDS2 | 550 mV | 506 mV |
| VGS2, body at VSS | 738 mV | 730 mV |
| gate of M2, body at VSS | 1273 mV | 1286 mV |
| room below 1.20 V, body at VSS | -73 mV | -86 mV |
| VGS2, isolated p-well | 679 mV | 668 mV |
| room below 1.20 V, isolated p-well | -14 mV | -24 mV |

The plan's operating point fails at tt as well. At tt, VDS1 = 0.30 V alone gives 65 mV of room for case B, and with LD1 at 6 ohm it gives 149 mV.

## Conclusion

The review case holds. At ss_hot with the plan's VDS1 of 0.43 V and an 18 ohm LD1, the gate of M2 must sit at 1.32 V (case B) or 1.31 V (case A) against a 1.14 V supply, which is 0.18 V over VDD, not the 0.07 V the review estimates. The isolated p-well returns only 61 mV and leaves the gate 0.12 V above VDD. Even at tt the budget misses by 86 mV.

The budget closes at ss_hot only with combined measures. Examples, for case B:

- VDS1 0.30 V and LD1 6 ohm with M2 in an isolated p-well give 92 mV of room.
- VDS1 0.30 V and LD1 6 ohm with M2 at 240 um or 320 um give 102 mV or 134 mV of room, body at VSS.
- VDS1 0.35 V and LD1 6 ohm with M2 at 320 um give 76 mV.

Each has a price that this probe does not evaluate. M1 is left 61 mV above vdss at VDS1 = 0.30 V, with gds/ID up from 0.56 /V to 0.80 /V. A wider M2 adds Cgs2 to the node that LD1 resonates. A 6 ohm LD1 needs a wider track or a shorter spiral for the same inductance. The sizer's headroom check must include the LS1 and LD1 drops and the VGS2 at the true VSB, and it must subtract the replica's source compliance. The plan's table should be corrected to match.

## Not run

- Neither ff_hot, ff_cold nor the crossings were run. The VDS1 left for M1 at ff_hot, where VGS2 is smallest, was not checked.
- No replica, current source or bias block was simulated. The room that the replica's current source needs (at least the vdss of a PMOS source) is not known from this probe.
- We did not run small-signal, noise or S-parameter analyses, so the gain lost to the lower VDS1 or the wider M2 is not known.
- Mismatch and the isolbox's own junctions (n-well to p-well and n-well to substrate) were not modelled. The isolated p-well case is only VSB = 0.
- The LS1 and LD2 resistances are assumed, and no spiral or layout resistance was extracted.
