* stack_first: the first round's bench DUT, kept to rerun its attempts; the spirals are stated DC resistances (LD2 and RD2 23 ohm, LD1 6 ohm, LS1 3 ohm)
.subckt lna RFIN RFOUT VDD VSS
xbias VDD VSS vg1 bias

* GATE FEEDS
xrg1 vg1 g1 VSS rg_chain
xrg2 VDD g2 VSS rg_chain

* STACK
rld2 VDD d2 23
xm2 d2 g2 s2 VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=120
rld1 s2 d1 6
xm1 d1 g1 s1 VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=80
rls1 s1 VSS 3
.ends lna

.subckt rg_chain plus minus sub
x1 plus n1 sub rppd_unit
x2 n1 n2 sub rppd_unit
x3 n2 n3 sub rppd_unit
x4 n3 n4 sub rppd_unit
x5 n4 n5 sub rppd_unit
x6 n5 n6 sub rppd_unit
x7 n6 n7 sub rppd_unit
x8 n7 n8 sub rppd_unit
x9 n8 minus sub rppd_unit
.ends rg_chain
