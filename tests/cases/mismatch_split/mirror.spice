* NMOS mirror with a degenerated output, inside a wrapper so that the paths
* run two levels deep. Each output device has its bulk on its own source.
.subckt block in out vss
xmirror in out vss mirror
.ends block

.subckt mirror in out vss
xin in in vss vss sg13_lv_nmos w=2u l=1u ng=1 m=1
xout out in src src sg13_lv_nmos w=2u l=1u ng=1 m=4
xdegen src vss vss degeneration
.ends mirror
