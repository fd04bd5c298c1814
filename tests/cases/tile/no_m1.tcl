cell tcase_no_m1
m2 {fingers 8}
