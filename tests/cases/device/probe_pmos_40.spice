.subckt probe d g b
xm d g 0 b sg13_lv_pmos w=40u l=0.13u ng=20
.ends
