* m1_array: 120 sg13_lv_nmos fingers of 2 um, two shorted dummies
.subckt m1_array D G S VSS
XM1 D G S VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=120
XDL VSS VSS VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XDR VSS VSS VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
.ends
