cell tcase_fraction
m1 {fingers 2.5}
