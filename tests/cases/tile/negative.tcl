cell tcase_negative
m1 {fingers -4}
