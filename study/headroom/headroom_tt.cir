M1/M2 headroom at tt (tt, 1.2 V, 27 C)
.lib cornerMOSlv.lib mos_tt
.temp 27
.param vdd=1.2
.include headroom_bench.inc
.end
