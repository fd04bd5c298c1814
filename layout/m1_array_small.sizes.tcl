cell m1_array_small
m1 {fingers 8}
