cell m1_array
m1 {fingers 120}
