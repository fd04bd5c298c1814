cell tcase_empty
m1 {fingers {}}
