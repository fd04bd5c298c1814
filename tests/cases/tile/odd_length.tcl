cell tcase_odd m1
