.subckt probe d g b
xm d g 0 b sg13_lv_nmos w=240u l=0.13u ng=120
.ends
