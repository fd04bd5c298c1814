* bias: PTAT plus CTAT reference, servo on the stack's M2 drain, gate filter for RG1
.subckt bias VDD VSS VG1 SENSE

* RPPD UNIT
* every resistor below is a count of one rppd segment, w = 1 um and l = 2 um

* REFERENCE CORE
* Branch A is N1 with R2A beside it, branch B is R1 into N2 (8 times N1) with
* R2B beside it. The amplifier holds ref_a and ref_b equal, so both PMOS legs
* see the same drain voltage and the current is dVGS/R1 + VGS/R2.
xpa ref_a ref_pg VDD VDD sg13_lv_pmos w=4u l=4u ng=1 m=4
xpb ref_b ref_pg VDD VDD sg13_lv_pmos w=4u l=4u ng=1 m=4
xn1 ref_a ref_a VSS VSS sg13_lv_nmos w=10u l=1u ng=1 m=1
xn2 ref_c ref_c VSS VSS sg13_lv_nmos w=10u l=1u ng=1 m=8
xr1 ref_b ref_c VSS r1_chain
xr2a ref_a VSS VSS r2_chain
xr2b ref_b VSS VSS r2_chain

* REFERENCE AMPLIFIER
* The NMOS loads set most of its offset, so they are 8u/8u. N7 runs at their
* density so that the amplifier settles balanced, and the larger loads need
* the 60 um cap_cmim to keep the loop through ref_pg from ringing.
xpt ref_tail ref_pg VDD VDD sg13_lv_pmos w=4u l=4u ng=1 m=2
xpia ref_la ref_a ref_tail VDD sg13_lv_pmos w=8u l=2u ng=1 m=2
xpib ref_o1 ref_b ref_tail VDD sg13_lv_pmos w=8u l=2u ng=1 m=2
xnla ref_la ref_la VSS VSS sg13_lv_nmos w=8u l=8u ng=1 m=1
xnlb ref_o1 ref_la VSS VSS sg13_lv_nmos w=8u l=8u ng=1 m=1
xn7 ref_pg ref_o1 VSS VSS sg13_lv_nmos w=8u l=8u ng=1 m=1
xpd ref_pg ref_pg VDD VDD sg13_lv_pmos w=4u l=4u ng=1 m=1
xcref ref_o1 VSS cap_cmim w=60u l=60u

* START-UP
* While N1 carries no current, sup_x is pulled high and xninj pulls ref_pg
* down. xnsense copies N1 alone, because the core can also rest with all of
* its current in R2A and R2B and the diodes off.
xpsu1 sup_m VSS VDD VDD sg13_lv_pmos w=0.15u l=10u ng=1 m=1
xpsu2 sup_x VSS sup_m VDD sg13_lv_pmos w=0.15u l=10u ng=1 m=1
xnsense sup_x ref_a VSS VSS sg13_lv_nmos w=10u l=1u ng=1 m=1
xninj ref_pg sup_x VSS VSS sg13_lv_nmos w=1u l=1u ng=1 m=1

* NMOS MIRROR FROM THE REFERENCE
* stacked diodes, so that the cascoded sink under srv_ref copies at equal VDS
xpm mir_c ref_pg VDD VDD sg13_lv_pmos w=4u l=4u ng=1 m=4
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
x30 n29 n30 sub rppd_unit
x31 n30 n31 sub rppd_unit
x32 n31 n32 sub rppd_unit
x33 n32 n33 sub rppd_unit
x34 n33 n34 sub rppd_unit
x35 n34 n35 sub rppd_unit
x36 n35 n36 sub rppd_unit
x37 n36 n37 sub rppd_unit
x38 n37 n38 sub rppd_unit
x39 n38 n39 sub rppd_unit
x40 n39 minus sub rppd_unit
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
x25 n24 n25 sub rppd_unit
x26 n25 n26 sub rppd_unit
x27 n26 n27 sub rppd_unit
x28 n27 n28 sub rppd_unit
x29 n28 n29 sub rppd_unit
x30 n29 n30 sub rppd_unit
x31 n30 n31 sub rppd_unit
x32 n31 n32 sub rppd_unit
x33 n32 n33 sub rppd_unit
x34 n33 n34 sub rppd_unit
x35 n34 n35 sub rppd_unit
x36 n35 n36 sub rppd_unit
x37 n36 n37 sub rppd_unit
x38 n37 n38 sub rppd_unit
x39 n38 n39 sub rppd_unit
x40 n39 n40 sub rppd_unit
x41 n40 n41 sub rppd_unit
x42 n41 n42 sub rppd_unit
x43 n42 n43 sub rppd_unit
x44 n43 n44 sub rppd_unit
x45 n44 n45 sub rppd_unit
x46 n45 n46 sub rppd_unit
x47 n46 n47 sub rppd_unit
x48 n47 n48 sub rppd_unit
x49 n48 n49 sub rppd_unit
x50 n49 n50 sub rppd_unit
x51 n50 n51 sub rppd_unit
x52 n51 n52 sub rppd_unit
x53 n52 n53 sub rppd_unit
x54 n53 n54 sub rppd_unit
x55 n54 n55 sub rppd_unit
x56 n55 n56 sub rppd_unit
x57 n56 n57 sub rppd_unit
x58 n57 n58 sub rppd_unit
x59 n58 n59 sub rppd_unit
x60 n59 n60 sub rppd_unit
x61 n60 n61 sub rppd_unit
x62 n61 n62 sub rppd_unit
x63 n62 n63 sub rppd_unit
x64 n63 n64 sub rppd_unit
x65 n64 n65 sub rppd_unit
x66 n65 n66 sub rppd_unit
x67 n66 n67 sub rppd_unit
x68 n67 n68 sub rppd_unit
x69 n68 n69 sub rppd_unit
x70 n69 n70 sub rppd_unit
x71 n70 n71 sub rppd_unit
x72 n71 n72 sub rppd_unit
x73 n72 n73 sub rppd_unit
x74 n73 n74 sub rppd_unit
x75 n74 n75 sub rppd_unit
x76 n75 n76 sub rppd_unit
x77 n76 n77 sub rppd_unit
x78 n77 n78 sub rppd_unit
x79 n78 n79 sub rppd_unit
x80 n79 n80 sub rppd_unit
x81 n80 n81 sub rppd_unit
x82 n81 n82 sub rppd_unit
x83 n82 n83 sub rppd_unit
x84 n83 n84 sub rppd_unit
x85 n84 n85 sub rppd_unit
x86 n85 n86 sub rppd_unit
x87 n86 n87 sub rppd_unit
x88 n87 n88 sub rppd_unit
x89 n88 n89 sub rppd_unit
x90 n89 n90 sub rppd_unit
x91 n90 n91 sub rppd_unit
x92 n91 n92 sub rppd_unit
x93 n92 n93 sub rppd_unit
x94 n93 n94 sub rppd_unit
x95 n94 n95 sub rppd_unit
x96 n95 n96 sub rppd_unit
x97 n96 n97 sub rppd_unit
x98 n97 n98 sub rppd_unit
x99 n98 n99 sub rppd_unit
x100 n99 minus sub rppd_unit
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
x30 n29 n30 sub rppd_unit
x31 n30 n31 sub rppd_unit
x32 n31 n32 sub rppd_unit
x33 n32 minus sub rppd_unit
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
