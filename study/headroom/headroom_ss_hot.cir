M1/M2 headroom at ss_hot (ss, 1.14 V, 85 C)
.lib cornerMOSlv.lib mos_ss
.temp 85
.param vdd=1.14
.include headroom_bench.inc
.end
