cell tcase_rerun
m1 {fingers 2}
