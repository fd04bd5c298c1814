cell tcase_hex
m1 {fingers 0x10}
