.include spiral_tech.lib

* Square TopMetal2 spiral as a lumped pi. Inductance by the modified Wheeler
* expression of Mohan, Hershenson, Boyd and Lee, Simple Accurate Expressions
* for Planar Spiral Inductances. No substrate loss, no inter-turn capacitance,
* no skin effect, and the leads are not included.
.subckt inductor2 LA LB SUB w=8u s=4u d=60u nr_r=2 cox_scale=1 lext=0
.param mu0 = {4e-7*acos(-1)}
.param outer_side = {d + 2*nr_r*w + 2*(nr_r - 1)*s}
.param mean_side = {(d + outer_side)/2}
.param fill_ratio = {(outer_side - d)/(outer_side + d)}
.param path_length = {4*nr_r*(d + w) + 4*(w + s)*nr_r*(nr_r - 1)}
.param inductance = {2.34*mu0*nr_r*nr_r*mean_side/(1 + 2.75*fill_ratio) + lext}

* The kit's res corner is read from its rsh_rppd, each section's value
* standing for everything up to halfway to the next. A value beyond every
* section gives an infinite R, which ngspice refuses.
.param sheet = {rsh_rppd >= (rsh_rppd_bcs + rsh_rppd_typ)/2 && rsh_rppd <= (rsh_rppd_typ + rsh_rppd_wcs)/2 ? tm2_rsh_typ
+ : rsh_rppd > (rsh_rppd_typ + rsh_rppd_wcs)/2 && rsh_rppd < rsh_rppd_wcs + (rsh_rppd_wcs - rsh_rppd_typ)/2 ? tm2_rsh_wcs
+ : rsh_rppd < (rsh_rppd_bcs + rsh_rppd_typ)/2 && rsh_rppd > rsh_rppd_bcs - (rsh_rppd_typ - rsh_rppd_bcs)/2 ? tm2_rsh_bcs
+ : 1/0}
.param resistance = {sheet*path_length/w}
* The gaps between turns are small against the TopMetal2's height above the
* substrate, so the turns and gaps act as one plate with edge capacitance on
* its outer and inner edges only. Counting every edge of the path gave up to
* twice what Magic extracts from the leaves (Spiral leaves, Capacitance).
.param capacitance = {cox_scale*(tm2_carea*(outer_side*outer_side - d*d) + tm2_cperim*4*(outer_side + d))}

lseries LA middle {inductance}
rseries middle LB {resistance}
cla LA SUB {capacitance/2}
clb LB SUB {capacitance/2}
.ends inductor2
