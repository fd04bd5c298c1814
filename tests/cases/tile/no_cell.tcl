m1 {fingers 8}
