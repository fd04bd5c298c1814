cell tcase_three
m1 {fingers 3}
