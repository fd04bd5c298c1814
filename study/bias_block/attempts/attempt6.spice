* attempt 6: attempt 5's short-channel core at four times its area and current, with the amplifier, mirror and servo of attempt 7
.subckt bias VDD VSS VG1 SENSE

* RPPD UNIT
* every resistor below is a count of one rppd segment, w = 1 um and l = 2 um

* REFERENCE CORE
* Branch A is N1 with R2A beside it, branch B is R1 into N2 (8 times N1) with
* R2B beside it. The amplifier holds ref_a and ref_b equal, so the current is
* dVGS/R1 + VGS/R2. N1 and N2 are short-channel devices in strong inversion,
* each four of attempt 5's in parallel with a quarter of its R1 and R2.
xpa ref_a ref_pg VDD VDD sg13_lv_pmos w=4u l=2u ng=1 m=32
xpb ref_b ref_pg VDD VDD sg13_lv_pmos w=4u l=2u ng=1 m=32
xn1 ref_a ref_a VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 m=4
xn2 ref_c ref_c VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 m=32
xr1 ref_b ref_c VSS r1_chain
xr2a ref_a VSS VSS r2_chain
xr2b ref_b VSS VSS r2_chain

* REFERENCE AMPLIFIER
* The NMOS loads set most of its offset, so they are 8u/8u. N7 runs at their
* density so that the amplifier settles balanced, and the larger loads need
* the 60 um cap_cmim to keep the loop through ref_pg from ringing.
xpt ref_tail ref_pg VDD VDD sg13_lv_pmos w=4u l=2u ng=1 m=2
xpia ref_la ref_a ref_tail VDD sg13_lv_pmos w=8u l=2u ng=1 m=2
xpib ref_o1 ref_b ref_tail VDD sg13_lv_pmos w=8u l=2u ng=1 m=2
xnla ref_la ref_la VSS VSS sg13_lv_nmos w=8u l=8u ng=1 m=1
xnlb ref_o1 ref_la VSS VSS sg13_lv_nmos w=8u l=8u ng=1 m=1
xn7 ref_pg ref_o1 VSS VSS sg13_lv_nmos w=8u l=8u ng=1 m=1
xpd ref_pg ref_pg VDD VDD sg13_lv_pmos w=4u l=2u ng=1 m=1
xcref ref_o1 VSS cap_cmim w=60u l=60u

* START-UP
* While N1 carries no current, sup_x is pulled high and xninj pulls ref_pg
* down. xnsense copies N1 alone, because the core can also rest with all of
* its current in R2A and R2B and the diodes off.
xpsu1 sup_m VSS VDD VDD sg13_lv_pmos w=0.15u l=10u ng=1 m=1
xpsu2 sup_x VSS sup_m VDD sg13_lv_pmos w=0.15u l=10u ng=1 m=1
xnsense sup_x ref_a VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 m=4
xninj ref_pg sup_x VSS VSS sg13_lv_nmos w=1u l=1u ng=1 m=1

* NMOS MIRROR FROM THE REFERENCE
* stacked diodes, so that the cascoded sink under srv_ref copies at equal VDS
xpm mir_c ref_pg VDD VDD sg13_lv_pmos w=4u l=2u ng=1 m=4
xnmc mir_c mir_c mir_n VSS sg13_lv_nmos w=8u l=1u ng=1 m=4
xnm mir_n mir_n VSS VSS sg13_lv_nmos w=2u l=16u ng=1 m=4

* SERVO REFERENCE LEVEL
* srv_ref sits as far below VDD as the drain of M2 at the design current
xnrefc srv_ref mir_c ref_sink VSS sg13_lv_nmos w=8u l=1u ng=1 m=4
xnref ref_sink mir_n VSS VSS sg13_lv_nmos w=2u l=16u ng=1 m=4
xrref VDD srv_ref VSS rref_chain

* STACK SENSE
* The servo reads the drain of M2 itself, through an rppd and cap_cmim filter
* that keeps the RF off it, so RD2 and LD2 carry the current that RREF sets
* whatever the spirals' corner.
xrsense SENSE srv_d2 VSS rsense_chain
xcsense srv_d2 VDD cap_cmim w=20u l=20u

* SERVO AMPLIFIER
* The inputs sit about 0.13 V below VDD. The pair's VDS is what the loads'
* VSG leaves, so the loads are wide and short, and the pair is as large as
* that VDS allows at ss and 1.14 V.
xnst srv_tail mir_n VSS VSS sg13_lv_nmos w=2u l=16u ng=1 m=2
xnir srv_lr srv_ref srv_tail VSS sg13_lv_nmos w=3u l=6u ng=1 m=1
xnid srv_o1 srv_d2 srv_tail VSS sg13_lv_nmos w=3u l=6u ng=1 m=1
xplr srv_lr srv_lr VDD VDD sg13_lv_pmos w=16u l=0.5u ng=1 m=1
xplo srv_o1 srv_lr VDD VDD sg13_lv_pmos w=16u l=0.5u ng=1 m=1
xp6 srv_g srv_o1 VDD VDD sg13_lv_pmos w=16u l=0.5u ng=1 m=2
xn6 srv_g mir_n VSS VSS sg13_lv_nmos w=2u l=16u ng=1 m=2
* The loop runs through the gate filter, RG1 and M1, so the Miller cap sets a
* pole well below the filter's.
xcc srv_g srv_o1 cap_cmim w=50u l=50u

* GATE FILTER
xrf srv_g VG1 VSS rf_chain
xcf VG1 VSS cap_cmim w=20u l=20u
xcf2 VG1 VSS cap_cmim w=20u l=20u
.ends bias

* RPPD CHAINS, written by cells/chains.tcl from here on

.subckt rppd_unit plus minus sub
xbody plus minus sub rppd w=1u l=2u b=0
.ends rppd_unit

.subckt r1_chain plus minus sub
x1 plus n1 sub rppd_unit
x2 n1 n2 sub rppd_unit
x3 n2 n3 sub rppd_unit
x4 n3 n4 sub rppd_unit
x5 n4 n5 sub rppd_unit
x6 n5 minus sub rppd_unit
.ends r1_chain

.subckt r2_chain plus minus sub
x1 plus n1 sub rppd_unit
x2 n1 n2 sub rppd_unit
x3 n2 n3 sub rppd_unit
x4 n3 n4 sub rppd_unit
x5 n4 n5 sub rppd_unit
x6 n5 n6 sub rppd_unit
x7 n6 n7 sub rppd_unit
x8 n7 n8 sub rppd_unit
x9 n8 n9 sub rppd_unit
x10 n9 n10 sub rppd_unit
x11 n10 n11 sub rppd_unit
x12 n11 n12 sub rppd_unit
x13 n12 n13 sub rppd_unit
x14 n13 n14 sub rppd_unit
x15 n14 n15 sub rppd_unit
x16 n15 n16 sub rppd_unit
x17 n16 n17 sub rppd_unit
x18 n17 n18 sub rppd_unit
x19 n18 n19 sub rppd_unit
x20 n19 n20 sub rppd_unit
x21 n20 n21 sub rppd_unit
x22 n21 n22 sub rppd_unit
x23 n22 n23 sub rppd_unit
x24 n23 n24 sub rppd_unit
x25 n24 minus sub rppd_unit
.ends r2_chain

.subckt rref_chain plus minus sub
x1 plus n1 sub rppd_unit
x2 n1 n2 sub rppd_unit
x3 n2 n3 sub rppd_unit
x4 n3 n4 sub rppd_unit
x5 n4 n5 sub rppd_unit
x6 n5 n6 sub rppd_unit
x7 n6 n7 sub rppd_unit
x8 n7 n8 sub rppd_unit
x9 n8 n9 sub rppd_unit
x10 n9 n10 sub rppd_unit
x11 n10 n11 sub rppd_unit
x12 n11 n12 sub rppd_unit
x13 n12 n13 sub rppd_unit
x14 n13 n14 sub rppd_unit
x15 n14 n15 sub rppd_unit
x16 n15 n16 sub rppd_unit
x17 n16 n17 sub rppd_unit
x18 n17 n18 sub rppd_unit
x19 n18 n19 sub rppd_unit
x20 n19 n20 sub rppd_unit
x21 n20 n21 sub rppd_unit
x22 n21 n22 sub rppd_unit
x23 n22 n23 sub rppd_unit
x24 n23 n24 sub rppd_unit
x25 n24 n25 sub rppd_unit
x26 n25 n26 sub rppd_unit
x27 n26 n27 sub rppd_unit
x28 n27 n28 sub rppd_unit
x29 n28 n29 sub rppd_unit
x30 n29 minus sub rppd_unit
.ends rref_chain

.subckt rsense_chain plus minus sub
x1 plus n1 sub rppd_unit
x2 n1 n2 sub rppd_unit
x3 n2 n3 sub rppd_unit
x4 n3 n4 sub rppd_unit
x5 n4 n5 sub rppd_unit
x6 n5 n6 sub rppd_unit
x7 n6 n7 sub rppd_unit
x8 n7 n8 sub rppd_unit
x9 n8 n9 sub rppd_unit
x10 n9 n10 sub rppd_unit
x11 n10 n11 sub rppd_unit
x12 n11 n12 sub rppd_unit
x13 n12 n13 sub rppd_unit
x14 n13 n14 sub rppd_unit
x15 n14 n15 sub rppd_unit
x16 n15 n16 sub rppd_unit
x17 n16 n17 sub rppd_unit
x18 n17 n18 sub rppd_unit
x19 n18 n19 sub rppd_unit
x20 n19 minus sub rppd_unit
.ends rsense_chain

.subckt rf_chain plus minus sub
x1 plus n1 sub rppd_unit
x2 n1 n2 sub rppd_unit
x3 n2 n3 sub rppd_unit
x4 n3 n4 sub rppd_unit
x5 n4 n5 sub rppd_unit
x6 n5 n6 sub rppd_unit
x7 n6 n7 sub rppd_unit
x8 n7 n8 sub rppd_unit
x9 n8 n9 sub rppd_unit
x10 n9 n10 sub rppd_unit
x11 n10 n11 sub rppd_unit
x12 n11 n12 sub rppd_unit
x13 n12 n13 sub rppd_unit
x14 n13 n14 sub rppd_unit
x15 n14 n15 sub rppd_unit
x16 n15 n16 sub rppd_unit
x17 n16 n17 sub rppd_unit
x18 n17 n18 sub rppd_unit
x19 n18 n19 sub rppd_unit
x20 n19 minus sub rppd_unit
.ends rf_chain
