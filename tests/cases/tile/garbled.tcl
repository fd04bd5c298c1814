cell tcase_garbled
m1 {fingers 8
