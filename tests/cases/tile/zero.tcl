cell tcase_zero
m1 {fingers 0}
