* stack_dc: bench DUT for the DC benches, not a signed-off cell; the spirals are the catalogue's leaves in the spiral model
.include ../models/spiral.lib

* The leaves are those of the gain feasibility note's 6.0 mA design: LD1 the
* largest leaf that passes the self-resonance rule, LS1 near 0.25 nH and LD2
* near 1.1 nH. Their parameters are the catalogue's (cells/spiral_*.spice), and
* each spiral's R follows the TopMetal2 corner that the res corner selects.
.subckt lna RFIN RFOUT VDD VSS
xbias VDD VSS vg1 d2 bias

* GATE FEEDS
xrg1 vg1 g1 VSS rg_chain
xrg2 VDD g2 VSS rg_chain

* STACK
* RD2 is 27 rppd units in parallel, the segment that RREF is made of, so that
* the servo's ratio RREF/RD2 holds at every res corner.
xrd2 VDD d2l VSS rd2_chain
xld2 d2l d2 VSS inductor2 w=8u s=4u d=120u nr_r=2 lbody=1.0790n lext=0.0384n lead=34u landing=13.66u
xm2 d2 g2 s2 VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=120
xld1 s2 d1 VSS inductor2 w=8u s=4u d=100u nr_r=3 lbody=1.9023n lext=0.0412n lead=34u landing=13.66u
xm1 d1 g1 s1 VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=80
xls1 s1 VSS VSS inductor2 w=8u s=4u d=100u nr_r=1 lbody=0.2510n lext=0.0228n lead=34u landing=0u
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

.subckt rd2_chain plus minus sub
x1 plus minus sub rppd_unit
x2 plus minus sub rppd_unit
x3 plus minus sub rppd_unit
x4 plus minus sub rppd_unit
x5 plus minus sub rppd_unit
x6 plus minus sub rppd_unit
x7 plus minus sub rppd_unit
x8 plus minus sub rppd_unit
x9 plus minus sub rppd_unit
x10 plus minus sub rppd_unit
x11 plus minus sub rppd_unit
x12 plus minus sub rppd_unit
x13 plus minus sub rppd_unit
x14 plus minus sub rppd_unit
x15 plus minus sub rppd_unit
x16 plus minus sub rppd_unit
x17 plus minus sub rppd_unit
x18 plus minus sub rppd_unit
x19 plus minus sub rppd_unit
x20 plus minus sub rppd_unit
x21 plus minus sub rppd_unit
x22 plus minus sub rppd_unit
x23 plus minus sub rppd_unit
x24 plus minus sub rppd_unit
x25 plus minus sub rppd_unit
x26 plus minus sub rppd_unit
x27 plus minus sub rppd_unit
.ends rd2_chain
