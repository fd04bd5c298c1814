.subckt rppd_unit plus minus sub
xbody plus minus sub rppd w=1u l=2u b=0
.ends rppd_unit

.subckt degeneration plus minus sub
x1 plus n1 sub rppd_unit
x2 n1 n2 sub rppd_unit
x3 n2 minus sub rppd_unit
.ends degeneration
