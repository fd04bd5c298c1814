cell tcase_one
m1 {fingers 1}
