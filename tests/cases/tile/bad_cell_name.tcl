cell {tcase bad name}
m1 {fingers 8}
