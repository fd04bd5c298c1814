* m1_array_small: 8 sg13_lv_nmos fingers of 2 um, two shorted dummies
.subckt m1_array_small D G S VSS
XM1 D G S VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=8
XDL VSS VSS VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XDR VSS VSS VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
.ends
